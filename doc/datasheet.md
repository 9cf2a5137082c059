# lombal datasheet

lombal is a wideband noise-cancelling balun LNA for a direct-conversion receiver in IHP SG13G2, on the
kit's 1.2 V MOS devices only. It takes a single-ended 50 ohm input from 0.4 to 2.5 GHz through the pad
and bondwire and drives the RF side of a passive double-balanced I/Q mixer differentially, with no
transformer. A common-gate stage matches the input, and a cascoded common-source stage with four times its
transconductance and a quarter of its load cancels the CG channel noise in the differential output. A
static pin selects a high range and a range 10.3 to 13.7 dB lower over the corners, with the input matched in both. The
balun core with its range switch is drawn; the bias, followers and mixer are delivered as schematics.

## Block diagram

```
 RFIN --pad and bondwire-- rf_in --+-- CG x4 ------------- R1a + R1b --- out_cg --Cc-- follower -- out_p --+
                                   |   RB to vss                         [Ct, low range]                  I/Q mixer
                                   +--Cc2-- CS x16 + cascode -- R2a + R2b -- out_cs --Cc-- follower -- out_n --+ (8 switches,
                                                                         [Ct, low range]                   4 x 2 pF)
 beta multiplier with start-up --> replicas --> vb_cg, vb_cs, vb_casc, vb_sf, vb_sink
 hi_gain --> two inverters --> PMOS across R1b and R2b, NMOS grounding Ct
```

Gain is v(out_p, out_n) at the mixer load over the voltage at the pin RFIN, ahead of the pad.

## Pins

| pin | kind | use |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| rf_in | RF input | from the pad; its DC is about 0.19 V at tt, so the source must be AC-coupled |
| hi_gain | static CMOS | 1 selects the high range, 0 the low range |
| lo_ip, lo_in, lo_qp, lo_qn | mixer gates | LO drive; the figures below hold lo_ip and lo_qp at vdd and the others at 0 |
| out_p, out_n | RF output | the mixer's RF terminals, where gain is taken |
| bb_ip, bb_in, bb_qp, bb_qn | baseband | the mixer's 2 pF capacitor nodes |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| process | tt, ss and ff MOS cards with typical, high and low resistors as the corners below give |
| source | 50 ohm, AC-coupled, through a pad of 150 fF and a 1 nH bondwire, each of Q 10 |
| load | the I/Q mixer of the IP with an I and a Q switch on at each output |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C)
and ff_hot (fast devices with low resistors, 1.08 V, 85 C, the headroom corner).

## Performance

Transistor figures are from `signoff run signoff/lombal.toml`, the run that CI makes on this revision,
with the balun core simulated from its Magic extraction (wiring capacitance) and the bias, followers and
mixer from their schematics. Model figures are from the model bench in the same run: the Verilog-A model
fitted at each corner from block benches of that circuit. The limits are the specification's.

| row | limit | tt | worst | worst corner | from | status |
|---|---|---|---|---|---|---|
| function_typical, gain at 1 GHz in transient | at least 14 dB | 15.04 dB | | | core extracted | met |
| function, gain at 1 GHz in transient | at least 14 dB | 15.04 dB | 13.49 dB | ss_cold | core extracted | open |
| gain_high, lowest over 0.4 to 2.5 GHz | at least 14 dB | 13.43 dB | 12.00 dB | ss_cold | core extracted | open |
| gain_step_min | at least 10 dB | 11.37 dB | 10.33 dB | ss_hot | core extracted | met |
| gain_step_max | at most 14 dB | 13.10 dB | 13.66 dB | ff_cold | core extracted | met |
| s11_high | at most -8 dB | -10.02 dB | -8.98 dB | ff_hot | core extracted | met |
| s11_low | at most -8 dB | -11.52 dB | -10.16 dB | ff_cold | core extracted | met |
| nf_high, worst over 0.4 to 2.5 GHz | at most 4.5 dB | 4.41 dB | 5.13 dB | ss_hot | core extracted | open |
| balance_amplitude, 20 mismatch samples | at most 1.5 dB | 1.38 dB | 1.97 dB | ff_hot | core extracted | open |
| balance_phase, 20 mismatch samples | at most 10 deg | 4.6 deg | 6.6 deg | ss_cold | core extracted | met |
| k_high, k_low, 10 MHz to 20 GHz | above 1 | 82, 1218 | 48, 793 | ff_hot | core extracted | met |
| delta_high, delta_low | below 1 | 0.61, 0.60 | 0.63, 0.64 | ff_cold | core extracted | met |
| startup_10ns, startup_10us | 0.95 to 1.05 | 1.000, 1.000 | 1.000 | all | core extracted | met |
| startup_dead (own row) | 0.95 to 1.05 | 1.002 | 1.008 | ss_cold | core extracted | met |
| power_high | at most 25 mW | 15.7 mW | | | core extracted | met |
| mixer_load (own row), switches on an output | at least 2 | 2 | 2 | all | core extracted | met |
| iip3_high, 2.40 and 2.41 GHz | at least -12 dBm | -1.78 dBm | -4.18 dBm | ss_cold | model | met |
| model_gain, model less transistors at 1 GHz | at most 1 dB | 0.20 dB | 0.24 dB | ss_hot | model and core extracted | met |
| nf_1ghz (stretch) | at most 3.2 dB | 3.69 dB | | | core extracted | missed, gates nothing |
| iip2_high (stretch), 20 mismatch samples | at least 25 dBm | 14.5 dBm | 10.9 dBm | tt sample 16 | model | missed, gates nothing |

The transistor two-tone of the whole circuit at tt (`make twotone`, outside CI) gives an IIP3 of
-0.18 dBm, 1.6 dB above the model's. doc/model.md gives the causes and the model's fitting.

The drawn core measures 186.4 x 139.7 um (26,041 um2) and passes DRC and LVS in
`signoff run signoff/lombal_core.toml`.

## Plots

The plots are made by `make plots` from ac, noise and sparam runs at all five corners on the extracted
core (scripts/plots.tcl and scripts/plots.gp draw them with gnuplot, layout/picture.py draws the layout
with KLayout from the GDS). Each plot shows tt and the worst corner of its row in that run.

![Differential gain in both ranges at tt and ss_cold](plots/gain.png)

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
corner libraries (cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib), feeds rf_in through an AC-coupled
source, and starts the beta-multiplier reference in its running state with
`.nodeset v(X.xref.pg)={vdd-0.4} v(X.xref.nb)=0.4 v(X.xref.sx)={vdd}`, X being the instance name.
`make example` does all of this for tests/cases/lombal_example.sch and prints its gain at 1 GHz
(15.08 dB at tt when it was written, with the schematic core).

For system simulation, the Verilog-A model (doc/model.md) stands in for the whole IP in the high range.

## Open

- function and gain_high miss 14 dB at ss_cold (13.49 and 12.00 dB) and gain_high misses at tt (13.43 dB),
  because the bias tracks the core's gm poorly at -40 C and the drawn core loses about 0.75 dB against
  its schematic.
- nf_high misses at ss_hot (5.13 dB) and ff_hot, and balance_amplitude misses at the hot corners
  (1.97 dB at ff_hot), because the CG branch loses its output resistance near Vdsat there.
- The crossings outside CI miss gain_high at all five, nf_high at the three hot ones and gain_step_max
  at ff_highrc_cold (doc/crossings.md).
- Only the core is drawn. The model covers the high range alone.

Each of these stands in signoff/pending with its best figure, and doc/failures.md records three attempts
at each missed row.
