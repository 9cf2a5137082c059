# lombal datasheet

lombal is a wideband noise-cancelling balun LNA for a direct-conversion receiver in IHP SG13G2, on the
kit's 1.2 V MOS devices only. It takes a single-ended 50 ohm input from 0.4 to 2.5 GHz through the pad
and bondwire and drives the RF side of a passive double-balanced I/Q mixer differentially, with no
transformer. A common-gate stage matches the input, and a cascoded common-source stage with four times its
transconductance and about a fifth of its load cancels the CG channel noise in the differential output. A
static pin selects a high range and a range 10.6 to 11.9 dB lower over the corners, with the input matched in both. The
balun core with its range switch is drawn; the bias, followers and mixer are delivered as schematics.

## Block diagram

```
 RFIN --pad and bondwire-- rf_in --+-- CG x4 ------------- R1a + R1b --- out_cg --Cc-- follower -- out_p --+
                                   |   RB to vss                         [Ct, low range]                  I/Q mixer
                                   +--Cc2-- CS x16 + cascode -- R2a + R2b -- out_cs --Cc-- follower -- out_n --+ (8 switches,
                                                  PMOS sources to vdd --+  [Ct, low range]                   4 x 2 pF)
 beta multiplier with start-up --> unit replicas --> vb_cg, vb_cs, vb_casc, vb_sf, vb_sink, vb_rel
 hi_gain --> two inverters --> PMOS across R1b and R2b, NMOS grounding Ct
```

Gain is v(out_p, out_n) at the mixer load over the voltage at the pin RFIN, ahead of the pad.

## Pins

| pin | kind | use |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| rf_in | RF input | from the pad; it sits at the DC of the operating points table, so the source must be AC-coupled |
| hi_gain | static CMOS | 1 selects the high range, 0 the low range |
| lo_ip, lo_in, lo_qp, lo_qn | mixer gates | LO drive; the figures below hold lo_ip and lo_qp at vdd and the others at 0 |
| out_p, out_n | RF output | the mixer's RF terminals, where gain is taken; DC in the operating points table |
| bb_ip, bb_in, bb_qp, bb_qn | baseband | the mixer's 2 pF capacitor nodes |

The mixer switches are 4 um. Their on-resistance Ron and the follower's output resistance Rout at each
corner are in the operating points table, from the ac bench of the run behind the performance table.
Under a 25% LO each baseband capacitor is reached half the period, so its pole is
1/(2 pi 2 (Ron + Rout) 2 pF), about 51 MHz at ss_hot, where Ron is highest: over twice a 20 MHz
baseband channel, which is the receiver need the size is chosen for. A wider switch would only load the
followers more. Held on, the switches give about 1.4% of the output noise at 2.5 GHz at ss_hot (a
scratch noise run of the redesign, not kept).

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| process | tt, ss and ff MOS cards with typical, high and low resistors as the corners below give |
| source | 50 ohm, AC-coupled, through a pad of 150 fF and a 1 nH bondwire, each of Q 10 |
| load | the I/Q mixer of the IP with an I and a Q switch held on at each output, in every figure below |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C)
and ff_hot (fast devices with low resistors, 1.08 V, 85 C, the headroom corner).

Every figure in this datasheet holds the mixer switches on with DC: lo_ip and lo_qp at vdd, lo_in and
lo_qn at 0, so that an I and a Q switch load each output. No figure is taken with a switching LO.

The receiver designer sets the following around the IP:

- rf_in sits at the CG sources' DC (table below), so the source must be AC-coupled. The benches use a
  series capacitor of 50 pF in transients and 1 uF in small-signal runs. With 50 pF the loss at 0.4 GHz
  is under 0.03 dB into an ideal 50 ohm load; the IP's input is capacitive there and loses more.
- out_p and out_n carry the DC of the table below to the mixer's RF terminals, which the mixer's own
  switches and baseband capacitors take without coupling.
- hi_gain is a static CMOS level. After it changes, the follower gates step with the core's load nodes
  and return through their bias resistors and the vb_sf node. The outputs are back within 5 mV of their
  operating point after the settling times of the table (about 0.03 dB of gain at tt), so a range change
  must be allowed that long before the gain is relied on. The function bench reads the low range 210 ns
  after the edge, which is before this, and its low-range gain is therefore not the settled one.

### Operating points by corner

<!-- operating points: written by make datasheet (scripts/datasheet.tcl); do not edit -->

| corner | supply | temperature | rf_in DC | out_p, out_n DC | mixer switch on | follower output | settling, high to low range | settling, low to high range |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 27 C | 0.265 V | 0.386 V | 454 ohm | 19.0 ohm | 583 ns | 659 ns |
| ss_cold | 1.08 V | -40 C | 0.180 V | 0.252 V | 515 ohm | 21.4 ohm | 577 ns | 619 ns |
| ss_hot | 1.08 V | 85 C | 0.230 V | 0.335 V | 757 ohm | 26.9 ohm | 685 ns | 790 ns |
| ff_cold | 1.32 V | -40 C | 0.299 V | 0.424 V | 295 ohm | 12.8 ohm | 447 ns | 503 ns |
| ff_hot | 1.08 V | 85 C | 0.291 V | 0.405 V | 650 ohm | 18.7 ohm | 443 ns | 547 ns |

Written by scripts/datasheet.tcl from build/signoff/lombal. The DC levels and resistances are the high
range's operating point in the ac bench: the on-resistance of one held-on mixer switch and the output
resistance of one follower, 1/(gm + gds). Settling is the time from the range pin's edge until out_p and
out_n are both back within 5 mV of their operating point, from the function bench with the tone off.

<!-- end of operating points -->

## Performance

The table is written by `make datasheet` from build/signoff/lombal, the folder of
`signoff run signoff/lombal.toml`, which is the run that CI makes on this revision. `make datasheet-check`
fails when the table and the run differ. A "core extracted" row simulates the balun core from its Magic
extraction (wiring capacitance) and the bias, followers and mixer from their schematics. A "model" row is
from the model bench in the same run: the Verilog-A model fitted at each corner from block benches of that
circuit, and model_gain compares it with the whole circuit's transistors at 1 GHz. The limits are the
specification's.

<!-- performance table: written by make datasheet (scripts/datasheet.tcl); do not edit -->

| row | limit | tt | worst | where | from | status |
|---|---|---|---|---|---|---|
| function_typical | at least 14 dB | 17.02 dB | 17.02 dB | tt | core extracted | met |
| function | at least 14 dB | 17.02 dB | 15.67 dB | ss_cold | core extracted | met |
| gain_high | at least 14 dB | 16.49 dB | 14.40 dB | ss_hot | core extracted | met |
| gain_step_min | at least 10 dB | 11.28 dB | 10.64 dB | ss_hot | core extracted | met |
| gain_step_max | at most 14 dB | 11.47 dB | 11.86 dB | ff_cold | core extracted | met |
| s11_high | at most -8 dB | -9.20 dB | -8.61 dB | ss_hot | core extracted | met |
| s11_low | at most -8 dB | -10.65 dB | -9.31 dB | ss_hot | core extracted | met |
| nf_high | at most 4.5 dB | 3.37 dB | 4.37 dB | ss_hot | core extracted | met |
| balance_amplitude | at most 1.5 dB |  | 1.43 dB | ff_hot sample 4 | core extracted | met |
| balance_phase | at most 10 deg |  | 8.87 deg | ss_cold sample 20 | core extracted | met |
| k_high | at least 1 | 38.83 | 28.99 | ff_hot | core extracted | met |
| delta_high | at most 1 | 0.79 | 0.84 | ss_hot | core extracted | met |
| k_low | at least 1 | 537.79 | 388.90 | ff_hot | core extracted | met |
| delta_low | at most 1 | 0.77 | 0.82 | ss_hot | core extracted | met |
| startup_10ns | 0.95 to 1.05 | 1.00 | 1.00 | ss_cold | core extracted | met |
| startup_10us | 0.95 to 1.05 | 1.00 | 1.00 | ff_hot | core extracted | met |
| power_high | at most 25 mW | 24.18 mW | 24.18 mW | tt | core extracted | met |
| iip3_high | at least -12 dBm | 4.04 dBm | -1.01 dBm | ff_hot | model | met |
| model_gain | at most 1 dB | 0.00 dB | 0.02 dB | ff_hot | model | met |
| nf_1ghz | at most 3.2 dB | 2.90 dB | 2.90 dB | tt | core extracted | met, stretch |
| iip2_high | at least 25 dBm |  | 13.41 dBm | tt sample 6 | model | missed, stretch, gates nothing |
| mixer_load | at least 2 | 2.00 | 2.00 | tt | core extracted | met |
| model_gain_high | at least 14 dB | 16.49 dB | 14.40 dB | ss_hot | model | met |
| startup_dead | 0.95 to 1.05 | 1.01 | 1.02 | ss_hot | core extracted | met |
| balance_low_amplitude | at most 1.5 dB |  | 0.71 dB | tt sample 12 | core extracted | met |
| balance_low_phase | at most 10 deg |  | 3.72 deg | ss_hot sample 3 | core extracted | met |
| balance_hot_amplitude | at most 1.5 dB |  | 1.69 dB | ff_hot temp=85 vdd=1.32 sample 4 | core extracted | missed, pending |
| balance_hot_phase | at most 10 deg |  | 8.46 deg | ss_hot temp=85 vdd=1.32 sample 20 | core extracted | met |

Written by scripts/datasheet.tcl from build/signoff/lombal, a run of signoff 1.6c with the verdict OPEN.
Every figure is rounded to two decimals. The tt column gives the value at tt without mismatch, so it is
blank for a row judged on mismatch samples alone. Worst, where and status are as signoff judged the row.
The rows mixer_load, model_gain_high, startup_dead, balance_low_amplitude, balance_low_phase,
balance_hot_amplitude and balance_hot_phase are the project's own, outside the locked limits.

<!-- end of performance table -->

nf_high is 4.37 dB at ss_hot, with the source at 290 K: the noise bench's source resistor is noiseless
and its 4kTR at 290 K is added in the post script.

The specification's balance row (1.5 dB and 10 degrees at 1 GHz, worst of 20 mismatch samples) names
no range, so three pairs of rows in the performance table judge it (figures from the same run):

| rows | range | conditions | worst amplitude | worst phase |
|---|---|---|---|---|
| balance_amplitude, balance_phase | high | the five corners | 1.43 dB, met | 8.87 deg, met |
| balance_low_amplitude, balance_low_phase | low | the five corners | 0.71 dB, met | 3.72 deg, met |
| balance_hot_amplitude, balance_hot_phase | high | tt, ss_hot and ff_hot devices and passives at 1.32 V and 85 C | 1.69 dB, missed | 8.46 deg, met |

The balance row fails in the high range at 1.32 V and 85 C, inside the specification's conditions but
at no sign-off corner. balance_amplitude has 0.07 dB to spare at ff_hot.

iip3_high is a model figure. The transistor two-tone of `make twotone` gives 4.82 dBm at tt on this revision against
the model's 4.04 dBm, and the same bench at the other corners puts the model 0.32 to 0.52 dB from the
transistors, -1.45 dBm on the transistors at ff_hot (doc/model.md).

The drawn core measures 29,825 um2 and passes DRC and LVS in `signoff run signoff/lombal_core.toml`.

## Plots

The plots are drawn by `make datasheet` (or `make plots`) from the ac, noise and sparam data that the
sign-off run behind the performance table leaves at all five corners on the extracted core
(scripts/plots.tcl and scripts/plots.gp draw them with gnuplot, layout/picture.py draws the layout with
KLayout from the GDS). Each plot shows tt and the worst corner of its row in that run.

![Differential gain in both ranges at tt and ss_hot](plots/gain.png)

![High-range noise figure at tt and ss_hot](plots/nf.png)

![S11 at RFIN in both ranges at tt and each range's worst corner](plots/s11.png)

![The drawn balun core](plots/layout.png)

## Use in a receiver schematic

cells/lombal.sym places lombal in an xschem schematic. It netlists as `x<name> <14 nets> lombal` and
pulls in build/ip/lombal.spice, one file with the top level and every block subcircuit (the core as its
schematic), which `make ip` writes. From the checkout:

```
make ip
export PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$PWD/cells
xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -o $PWD/sim -N my_rx.spice my_rx.sch
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit sim/
cd sim && ngspice -b my_rx.spice
```

To use a copy of lombal.spice elsewhere, set the Tcl variable `lombal_spice` to its path, in the
xschemrc or with `--tcl 'set lombal_spice /path/lombal.spice'`. The user's testbench loads the kit's
corner libraries (cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib, and cornerDIO.lib for the followers'
isolated-well junctions), feeds rf_in through an AC-coupled
source, and starts the beta-multiplier reference in its running state with
`.nodeset v(X.xref.pg)={vdd-0.4} v(X.xref.nb)=0.4 v(X.xref.sx)={vdd}`, X being the instance name.
`make example` does all of this for tests/cases/lombal_example.sch and prints its gain at 1 GHz
(17.05 dB at tt in `make example` on this revision, with the schematic core).

For system simulation, the Verilog-A model (doc/model.md) covers less than the IP. It has four pins
(rfin, vss, out_p, out_n) against the symbol's 14. Its input is the pin RFIN ahead of the pad, with the pad
and bondwire folded into its input admittance, and its outputs are ideal voltage sources at the mixer's RF
terminals with the held-on mixer folded in. It models the high range only, with the mixer switches on
with DC, and its responses are fitted from 0.2 to 5 GHz and checked against the transistors from 0.4 to
2.5 GHz. It has no AC coupling, so it conducts and amplifies at DC where the IP does not, and it has no
supply, bias, range pin or baseband nodes.

## Open

- The balance row fails at 1.32 V and 85 C: the outputs are up to 1.69 dB apart there with ff devices
  and low passives (1.65 dB at tt, 1.60 dB with ss devices and high passives), in the worst of 20
  mismatch samples, against 1.5 dB. The phase holds (8.46 degrees at worst).
- The range step misses 10 dB at the crossing of slow devices with low resistors at -40 C (9.70 dB at
  ss_lowrc_cold), outside the locked corners (doc/crossings.md).
- With the core's wire resistance extracted as well, gain falls 0.32 to 0.85 dB and the step 0.38 to
  0.77 dB below the figures above, NF rises 0.30 to 0.48 dB, and gain_high (13.81 dB) and nf_high
  (4.84 dB) miss at ss_hot (`make rc`, doc/crossings.md). CI extracts capacitance only.
- Only the core is drawn. The model covers the high range alone.
- The outputs take 0.44 to 0.79 us after a range change to return within 5 mV of their operating point
  (operating points above), longer than the function bench waits before its low-range reading.

The first two stand in signoff/pending with their best figures. doc/failures.md records the attempts on
them and the cause of the last.
