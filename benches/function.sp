* lombal function: whole circuit in transient, 1 GHz tone at -40 dBm available, high range then low range
.include common.spice

* A -40 dBm available tone from 50 ohm is 6.325 mV peak open-circuit.
vsrc src 0 dc 0 sin(0 6.325m 1e9)
xsource src rfin 0 lombal_source cblock=50p

* The range pin falls at 30 ns with a 100 ps edge. The low range is read after 5 Rg Cc of the
* follower gates (20 kohm, 2 pF), which step by about 0.5 V when the load segments short.
.param range_edge=30n

.tran 20p 250n
.options method=gear

.control
set wr_singlescale
set wr_vecnames
op
if v(xlna.xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
set supply = $&v(vdd)
run
linearize v(out_p) v(out_n) v(rfin)
let output = v(out_p) - v(out_n)
let phase = 2 * pi * 1e9 * time
let output_i = output * cos(phase)
let output_q = output * sin(phase)
let input_i = v(rfin) * cos(phase)
let input_q = v(rfin) * sin(phase)

* HIGH RANGE, 20 to 30 ns
meas tran high_out_i integ output_i from=20n to=30n
meas tran high_out_q integ output_q from=20n to=30n
meas tran high_in_i integ input_i from=20n to=30n
meas tran high_in_q integ input_q from=20n to=30n
let gain_high = 20 * log10(sqrt(high_out_i^2 + high_out_q^2) / sqrt(high_in_i^2 + high_in_q^2))
echo "gain_high_db = $&gain_high"

* LOW RANGE, 240 to 250 ns
meas tran low_out_i integ output_i from=240n to=250n
meas tran low_out_q integ output_q from=240n to=250n
meas tran low_in_i integ input_i from=240n to=250n
meas tran low_in_q integ input_q from=240n to=250n
let gain_low = 20 * log10(sqrt(low_out_i^2 + low_out_q^2) / sqrt(low_in_i^2 + low_in_q^2))
echo "gain_low_db = $&gain_low"

* RANGE SETTLING
* Tone off, the range pin falls at 30 ns and rises at 1.53 us; meas/post_function.tcl times the
* outputs' return to their operating point after each edge. The follower gates step with the
* load nodes and recover through Rg and the vb_sf node, which is slower than the 200 ns above.
alter @vsrc[sin] = [ 0 0 1e9 ]
alter @vhi[pwl] = [ 0 $supply 30n $supply 30.1n 0 1.53u 0 1.5301u $supply ]
tran 0.2n 3u 0 1n
linearize v(hi_gain) v(out_p) v(out_n)
wrdata settle.txt v(hi_gain) v(out_p) v(out_n)
.endc
.end
