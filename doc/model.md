# lombal behavioural model

model/lombal.va models the amplifier for system simulation. It covers the pin RFIN ahead of the pad, with
the pad and bondwire, to the mixer's RF terminals out_p and out_n, in the high range with the mixer
switches held on with DC. Its four pins are rfin, vss, out_p and out_n. Its responses are fitted from 0.2
to 5 GHz and compared with the transistors from 0.4 to 2.5 GHz, and its polynomial is fitted at 2.4 GHz
for drive levels up to about -20 dBm available. It has no AC coupling, so it conducts and amplifies at DC
where the IP does not, and it models neither the low range, the range pin, the supply nor noise.

`make model` compiles it with OpenVAF into build/model/lombal.osdi. The model bench of
signoff/lombal.toml fits its coefficients at every corner and mismatch sample and runs the two model
rows, iip3_high and model_gain, and the stretch row iip2_high.

## Equations

Every response is rational in s = jf / fn, with fn = 1 GHz.

- Input: the pin draws I = Y(s) v(rfin), with Y(s) = (c0 + c1 s + c2 s^2) / (1 + d1 s + d2 s^2 + d3 s^3).
- Branches: u_p = H_p(s) v(rfin) for the CG path to out_p and u_n = H_n(s) v(rfin) for the CS path to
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
and keeps nothing between runs. The chain deck carries the same top-level wire loads as the whole
circuit, the lines of cells/lombal_wires.spice on the bench's ground.

| step | deck | what is taken |
|---|---|---|
| chain with its loads | chain.sp: 50 ohm source, pad, reference and replica, the extracted core, followers and held-on mixer, with the top-level wire loads | AC from 10 MHz to 5 GHz of v(out_p) and v(out_n) over the pin voltage, the input impedance at the pin, and four 2.4 GHz tones at -35, -29, -24 and -20 dBm available |
| whole circuit | whole.sp: common.spice, as the ac bench builds it | the transistor gain from 0.4 to 2.5 GHz in 50 MHz steps, pin to mixer load |
| model | model.sp: the fitted card behind 50 ohm | AC gain at the same frequencies and two tones at 2.40 and 2.41 GHz, -30 dBm each, over 100 ns |

- Tones: each tone run starts from the operating point, and its window is four periods after three
  periods of settling, sampled at 48 points a period. For each branch the complex amplitude at out_p
  (or out_n) over the pin amplitude is fitted as G + g3 |v|^2 + g5 |v|^4, and k3 = (4/3) Re(g3/G) / |G|^2.
  The shift of the output's mean over the same window gives k2 = 2 shift / (|G| |v|)^2, which stands for
  the products near DC (the window is far shorter than the coupling time constants). The polynomial is
  thus that of the whole chain, core, followers and mixer together, at the tone.
- Poles: each branch response, pin to out_p or out_n, is fitted over 0.2 to 5 GHz by Sanathanan-Koerner
  iteration (meas/lombal_fit.tcl, fit::rational), and the input admittance likewise. A fit that does not
  converge within 50 passes, a denominator that fails the Routh test, or an admittance with a negative
  real part anywhere from 1 MHz to 100 GHz stops the bench with an error.
- Figures: iip3_high_dbm is the input intercept of the worse third-order product of the differential
  output, iip2_high_dbm that of the 10 MHz difference product, both referred to the available power of
  each tone. gain_error_db is |model gain - transistor gain| at 1 GHz, which model_gain judges, and
  gain_band_error_db the largest such difference from 0.4 to 2.5 GHz, which the bench prints beside it
  with its frequency.

The branch fits reach 0.2 to 0.9% rms and the admittance 0.04 to 0.14% rms over the five corners. A run
takes about 30 s.

## Results

From `signoff run signoff/lombal.toml` on this revision, core extracted, the other blocks schematic.
These are model figures, each from the model bench's log at its corner (build/signoff/lombal/spec/model).

| corner | iip3_high | model gain at 1 GHz | transistor gain at 1 GHz | gain_error | largest difference, 0.4 to 2.5 GHz | model_gain_high | k3, p and n |
|---|---|---|---|---|---|---|---|
| tt | 4.04 dBm | 17.03 dB | 17.03 dB | 0.000 dB | 0.017 dB at 0.45 GHz | 16.49 dB | -2.19, -0.14 1/V^2 |
| ss_cold | 1.32 dBm | 15.70 dB | 15.68 dB | 0.018 dB | 0.024 dB at 0.70 GHz | 15.06 dB | -3.95, -0.76 1/V^2 |
| ss_hot | -0.10 dBm | 15.96 dB | 15.96 dB | 0.006 dB | 0.019 dB at 0.55 GHz | 14.40 dB | -5.31, -1.38 1/V^2 |
| ff_cold | 7.58 dBm | 17.84 dB | 17.84 dB | 0.008 dB | 0.030 dB at 0.55 GHz | 17.84 dB | -1.00, 0.06 1/V^2 |
| ff_hot | -1.01 dBm | 16.77 dB | 16.75 dB | 0.021 dB | 0.028 dB at 0.70 GHz | 16.42 dB | -3.27, -2.29 1/V^2 |

iip3_high (at least -12 dBm), model_gain (at most 1 dB) and the project's own row model_gain_high (the
model's lowest gain over the band, at least 14 dB as gain_high) hold at every corner. With the top-level
wire loads in the chain deck the model is within 0.030 dB of the transistors everywhere from 0.4 to
2.5 GHz, where it was 0.39 to 0.55 dB high near 2.4 GHz without them. The stretch row iip2_high (at
least 25 dBm over the mismatch run) is missed at tt (the worst sample is in the performance table of the
datasheet): the nominal second-order terms of the two branches differ (k2 -1.94 and -1.47 1/V at tt), so
the differential output keeps an IM2 product without any mismatch.

When a cubic over a quartic puts a pole right of the axis, or the input admittance turns active far out
of band in a mismatch sample, the bench tries the lower orders as well and keeps the stable, passive fit
with the least residual. On this revision the ss_cold n branch and the ss_hot and ff_hot p branches take a cubic
over a cubic.

## Check against the transistors

`make twotone` runs benches/twotone.sp, the whole circuit at tt with the extracted core, two tones at
2.40 and 2.41 GHz and -30 dBm each, over the same 100 ns window (about 6 min). On this
revision the bench was run at all five corners with `signoff sim aids/lombal_aids.toml twotone
--corner ...` into a scratch folder, which at tt is the command of `make twotone`.

| corner | transistors | model | model less transistors |
|---|---|---|---|
| tt | 4.82 dBm | 4.04 dBm | -0.77 dB |
| ss_cold | 0.88 dBm | 1.32 dBm | 0.45 dB |
| ss_hot | 0.42 dBm | -0.10 dBm | -0.52 dB |
| ff_cold | 7.26 dBm | 7.58 dBm | 0.32 dB |
| ff_hot | -1.45 dBm | -1.01 dBm | 0.44 dB |

The worst corner of the row, ff_hot, is the same for the model and the transistors, and the transistors
hold iip3_high there with 10.5 dB to spare. We took the tt difference apart with scratch runs on the
revision before the core's last two rewirings (commit bf7d7d2), where it was -0.73 dB; the rewirings,
which read out_cs at its load, widen the low-range paths and feed the cascode gates from both ends,
and this revision's range switches and trims moved it by 0.04 dB:

- Gain. The model's two-tone fundamental is 51.38 mV against the transistors' 51.40 mV, 0.003 dB apart,
  so no part of the difference comes from the gain. The 0.64 dB excess found at review came from the
  missing wire loads.
- Third-order products. The model's larger product is 20.3 uV against the transistors' 17.1 uV, 1.5 dB
  higher, which is the -0.73 dB of IIP3.
- Block cascade. Until this revision the branch polynomial was the cascade of a core polynomial and a
  follower polynomial, each fitted on its own bench. A scratch copy of the bench that fitted both ways
  gave k3 of -1.75 and -0.02 1/V^2 (p, n) from the cascade against -2.19 and -0.15 from one polynomial on
  the chain deck's tones at out_p and out_n, and IIP3 of 5.70 dBm against 4.15 dBm. Over the five corners
  the cascade was 0.59 to 2.68 dB from the transistors (+2.68 dB at ff_cold) and the chain polynomial
  0.46 to 0.62 dB, so the bench now fits the chain.
- Tone spacing. The same two tones 100 MHz apart (2.40 and 2.50 GHz, a 10 ns window, scratch copies of
  benches/twotone.sp and of the model deck) give 3.79 dBm on the transistors and 4.15 dBm on the model.
  The transistors' IIP3 moves by 0.98 dB between 10 and 100 MHz spacing and the model's by 0.11 dB, which
  its linear response alone explains. The second-order products at the difference frequency return at
  the third-order frequencies through the coupling and bias networks, whose response differs between 10
  and 100 MHz. The model's polynomial is memoryless and its k2 holds the products at DC, as one tone's
  mean shift shows them, so it sits between the two spacings: 0.73 dB under the transistors at 10 MHz
  and 0.36 dB over them at 100 MHz.
- Setting k2 to zero in the card leaves the model's IIP3 unchanged, so in the model the IM3 product is
  k3 alone.

## Fault

tests/faults/follower_gate_feed.patch wires the followers' gate-feed resistors to vb_sink in place of
vb_sf, so the follower gates sit about 0.4 V low and the sinks leave saturation. The model fitted on that
circuit follows it: in a scratch `signoff sim` of the patched copy its gain over the band falls to
-2.44 dB at ss_cold and at most 6.64 dB at any corner, and its IIP3 to -11.27 dBm at ss_cold. The fault
entry of `signoff run` names model_gain_high, which misses at every corner. With the chain polynomial
the patched circuit's IIP3 stays 0.73 dB over the iip3_high limit, so that row no longer catches it; the
cascade of block polynomials had put it 0.69 dB under.

## Use

Load the compiled model and give the card that a model run wrote (model.card in its run folder under
build/signoff/), for example:

    .control
    pre_osdi build/model/lombal.osdi
    .endc
    nlna rfin 0 out_p out_n lombal_model
    .model lombal_model lombal b0_p=3.74462 ... d3=0.0184007

The model covers the high range only, holds no noise, and is fitted for drive levels up to about -20 dBm
available at the pin.
