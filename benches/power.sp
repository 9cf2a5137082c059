* lombal power: supply power in the high range, from a transient after the operating point
.include common.spice

vsrc src 0 dc 0
xsource src rfin 0 lombal_source cblock=50p

.tran 10p 20n

.control
op
if v(xlna.xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
run
meas tran supply_current avg i(vdd) from=10n to=20n
meas tran supply_voltage avg v(vdd) from=10n to=20n
let power_high = -supply_current * supply_voltage * 1000
echo "power_high_mw = $&power_high"
.endc
.end
