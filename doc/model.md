# lombal behavioural model

model/lombal.va models the amplifier in its high range from the pin RFIN to the mixer load, for system
simulation. `make model` compiles it with OpenVAF into build/model/lombal.osdi. The model bench of
signoff/lombal.toml fits its coefficients at every corner and mismatch sample and runs the two model
rows, iip3_high and model_gain, and the stretch row iip2_high.

## Equations

Every response is rational in s = jf / fn, with fn = 1 GHz.

- Input: the pin draws I = Y(s) v(rf_in), with Y(s) = (c0 + c1 s + c2 s^2) / (1 + d1 s + d2 s^2 + d3 s^3).
- Branches: u_p = H_p(s) v(rf_in) for the CG path to out_p and u_n = H_n(s) v(rf_in) for the CS path to
  out_n, each H = (b0 + b1 s + b2 s^2 + b3 s^3) / (1 + a1 s + a2 s^2 + a3 s^3 + a4 s^4).
- Outputs: v(out_p) = vdc_p + u_p + k2_p u_p^2 + k3_p u_p^3, and the same for out_n.

Each denominator is a chain of states written with ddt, x2 = (dx1/dt) / wn and so on, each equation on
a node that carries a unit conductance to itself. The polynomial acts on the linear branch response, so
its coefficients hold at the tone frequency and the rational part carries the gain from 0.2 to 5 GHz.
The imbalance of the two branches, in gain, phase and linearity, is what their separate coefficients
give. The outputs are ideal voltages equal to the loaded voltages at the mixer load, so the model is
used with the mixer's own load model or none.

## Fitting

The model bench is one command, `tclsh benches/model.tcl`, which signoff runs at each corner and mismatch
sample with that corner's header and netlists. It writes every deck, log and table into its run folder
and keeps nothing between runs.

| step | deck | what is taken |
|---|---|---|
| core with its loads | core.sp: 50 ohm source, pad, reference and replica, the extracted core, followers and mixer | AC from 10 MHz to 5 GHz of v(out_cg) and v(out_cs) over the pin voltage, the input impedance at the pin, and four 2.4 GHz tones at -35, -29, -24 and -20 dBm available |
| followers with the mixer | follower.sp: reference, replica, followers and mixer, driven in antiphase at out_cg and out_cs through 500 ohm | AC of v(out_p) over v(out_cg) and v(out_n) over v(out_cs), and four tones at the levels that the core reached |
| whole circuit | whole.sp: common.spice, as the ac bench builds it | the transistor gain at 1 GHz, pin to mixer load |
| model | model.sp: the fitted card behind 50 ohm | AC gain at 1 GHz and two tones at 2.40 and 2.41 GHz, -30 dBm each, over 100 ns |

- Tones: each tone run starts from the operating point, and its window is four periods after three
  periods of settling, sampled at 48 points a period. The complex amplitude over input amplitude is
  fitted as G + g3 |v|^2 + g5 |v|^4, and k3 = (4/3) Re(g3/G) / |G|^2. The shift of the output's mean over
  the same window gives k2 = 2 shift / (|G| |v|)^2, which stands for the products near DC (the window is
  far shorter than the coupling time constants, as the 10 MHz difference tone is).
- Cascade: the branch polynomial is the core's followed by the follower's. With Gs the follower gain at
  the tone, Gs0 at 10 MHz and Gs2 at 4.81 GHz (complex, from the follower's AC), k2 = k2c |Gs0| / |Gs|^2 +
  k2f, and k3 = k3c / |Gs|^2 + k3f + (4/3) k2f Re(Gs0 k2c |Gc|^2 + e^(-2j theta) Gs2 r2c) / (|Gs|^2 |Gc|^2).
  Here Gc is the core gain at the tone, theta the phase of Gc Gs, and r2c the core's second harmonic over
  the input phasor squared. The last term is the core's second-order output, its shift and its second
  harmonic, mixed with the fundamental in the follower's square law; only its part in phase with the
  fundamental is kept.
- Poles: each branch response, core times follower, is fitted over 0.2 to 5 GHz by Sanathanan-Koerner
  iteration (meas/lombal_fit.tcl, fit::rational), and the input admittance likewise. A fit that does not
  converge within 50 passes, a denominator that fails the Routh test, or an admittance with a negative
  real part anywhere from 1 MHz to 100 GHz stops the bench with an error.
- Figures: iip3_high_dbm is the input intercept of the worse third-order product of the differential
  output, iip2_high_dbm that of the 10 MHz difference product, both referred to the available power of
  each tone. gain_error_db is |model gain - transistor gain| at 1 GHz.

The branch fits reach 0.2 to 0.7% rms and the admittance 0.06 to 0.16% rms over the five corners. A run
takes about 30 s, and all five corners with the 20 mismatch samples take 1 min 47 s on 7 workers of an
idle machine.

## Results

From `signoff run signoff/lombal.toml` on the revision of the signal-path redesign, core extracted,
the other blocks schematic. These are model figures.

| corner | iip3_high | model gain at 1 GHz | transistor gain at 1 GHz | gain_error | response fit, p and n |
|---|---|---|---|---|---|
| tt | 5.57 dBm | 17.20 dB | 17.04 dB | 0.16 dB | 3/4, 3/4 |
| ss_cold | 1.33 dBm | 15.87 dB | 15.69 dB | 0.19 dB | 3/4, 3/3 |
| ss_hot | -0.37 dBm | 16.21 dB | 15.97 dB | 0.24 dB | 3/3, 3/4 |
| ff_cold | 9.63 dBm | 17.95 dB | 17.84 dB | 0.11 dB | 3/4, 3/4 |
| ff_hot | -1.29 dBm | 16.92 dB | 16.76 dB | 0.16 dB | 3/4, 3/4 |

iip3_high (at least -12 dBm) and model_gain (at most 1 dB) hold at every corner. The stretch row
iip2_high (at least 25 dBm over the mismatch run) is missed, 12.5 to 15.3 dBm over the 20 samples at
tt: the nominal second-order terms of the two branches differ (k2 -1.61 and -1.37 1/V at tt), so the
differential output keeps an IM2 product without any mismatch.

On this circuit a cubic over a quartic put a pole right of the axis on one branch at ss_cold and
ss_hot, and at ff_hot the quadratic-over-cubic input admittance turned slightly active near 84 GHz in
some mismatch samples. The bench then tries the lower orders as well and keeps the stable, passive fit
with the least residual; the last column gives the orders taken. The model gain still lies 0.11 to
0.24 dB above the transistors, as before: the block benches leave out the top-level wire loads of
cells/lombal_wires.spice, which the whole-circuit AC carries.

## Check against the transistors

`make twotone` runs benches/twotone.sp, the whole circuit at tt with the extracted core, two tones at
2.40 and 2.41 GHz and -30 dBm each, over the same 100 ns window (5 min 16 s). It was not rerun after
the signal-path redesign; the figures below are those of the previous circuit, with the model of that
circuit.

| figure at tt | transistors | model |
|---|---|---|
| IIP3 | -0.18 dBm | -1.78 dBm |
| IIP2 | 14.6 dBm | 14.5 dBm |

The model's IIP3 is 1.6 dB low, on the safe side of the limit. We took it apart with scratch copies of
the bench at tt:

- The first cascade counted the core's second harmonic in phase with the fundamental and gave k3 of -7.3
  and -6.1 1/V^2 and an IIP3 of -2.67 dBm. Taking the harmonic's phase from the core bench, as the bench
  now does, gives -6.1 and -4.9 1/V^2 and -1.78 dBm.
- One polynomial a branch fitted to the tones at out_p and out_n of the core bench, which carries the
  followers and mixer, gave -6.4 and -3.8 1/V^2 and -1.25 dBm. The cascade of the two blocks is thus
  within 0.5 dB of what one tone through the whole chain gives.
- The remaining 1.1 dB lies between a polynomial fitted to one tone's compression and the two-tone
  products of the transistors, and was not taken apart further.

## Fault

tests/faults/follower_gate_feed.patch wires the followers' gate-feed resistors to vb_sink in place of
vb_sf, so the follower gates sit about 0.4 V low and the sinks leave saturation. The model fitted from
the follower bench of that circuit then gives an IIP3 under -12 dBm at ss_cold and ss_hot (-13.4 and
-12.2 dBm on the schematic when the patch was written), and the fault run of `signoff run` catches
it. The earlier fault, sinks entered as 30 um, gave -5.0 dBm at worst once the sinks were at L 0.5 um
(a scratch run during the redesign), so it was replaced.

## Use

Load the compiled model and give the card that a model run wrote (model.card in its run folder under
build/signoff/), for example:

    .control
    pre_osdi build/model/lombal.osdi
    .endc
    nlna rf_in 0 out_p out_n lombal_model
    .model lombal_model lombal b0_p=3.76017 ... d3=0.0167335

The model covers the high range only, holds no noise, and is fitted for drive levels up to about -20 dBm
available at the pin.
