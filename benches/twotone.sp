* lombal twotone: whole circuit, two tones at 2.40 and 2.41 GHz, -30 dBm available each, high range
.include common.spice

* A -30 dBm available tone from 50 ohm is 20.0 mV peak open-circuit.
vtone1 tone1 0 dc 0 sin(0 20.0m 2.40e9)
vtone2 src tone1 dc 0 sin(0 20.0m 2.41e9)
xsource src rfin 0 lombal_source cblock=1u

* 100 ns holds whole periods of both tones and of every product; 24000 steps give 100 a tone period.
.tran 4.16666666667p 110.01n 0 4.16666666667p
.options method=gear

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
if v(xlna.xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
run
linearize v(out_p) v(out_n)
let output = v(out_p) - v(out_n)
wrdata twotone.txt output
.endc
.end
