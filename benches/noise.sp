* lombal noise: noise figure in the high range
.include common.spice

vsrc src 0 dc 0 ac 1
* A noiseless source resistor: inoise_spectrum is then the circuit's own noise referred to the source
* EMF, and post_noise.tcl adds the source's 4kTR at 290 K.
xsource src rfin 0 lombal_source cblock=1u noisy=0

.control
set wr_singlescale
set wr_vecnames

* DIFFERENTIAL OUTPUT
op
if v(xlna.xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
noise v(out_p, out_n) vsrc dec 20 1e8 5e9 1
setplot noise1
wrdata noise_high.txt inoise_spectrum
.endc
.end
