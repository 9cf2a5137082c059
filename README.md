# lombal

lombal is a wideband noise-cancelling balun LNA for a direct-conversion receiver, built in IHP SG13G2 on
its 1.2 V MOS devices only. It takes a single-ended 50 ohm input from 0.4 to 2.5 GHz and drives the RF
side of a passive double-balanced I/Q mixer differentially, with no transformer. A common-gate (CG) stage
matches the input. A cascoded common-source (CS) stage on the same node has four times the CG
transconductance and a quarter of its load, so the CG channel noise reaches both outputs in phase and
cancels in the differential output. A static pin selects a high range and a range about 11 dB lower,
and the input match holds in both.

```
 RFIN --pad and bondwire-- rf_in --+-- CG x4 ------------- R1a + R1b --- out_cg --Cc-- follower -- out_p --+
                                   |   RB to vss                         [Ct, low range]                  I/Q mixer
                                   +--Cc2-- CS x16 + cascode -- R2a + R2b -- out_cs --Cc-- follower -- out_n --+ (8 switches,
                                                                         [Ct, low range]                   4 x 2 pF)
 beta multiplier with start-up --> replicas --> vb_cg, vb_cs, vb_casc, vb_sf, vb_sink
 hi_gain --> two inverters --> PMOS across R1b and R2b, NMOS grounding Ct
```

out_p follows the input through the CG path and out_n is inverted through the CS path. Gain is
v(out_p, out_n) over the voltage at the pin RFIN.

## Results

Every figure below is from the schematic netlists with estimated wire loads, in the run
`signoff run signoff/lombal.toml` of this revision (its table is build/signoff/lombal/spec/table.md).
The limits are the specification's. Rows not met are on the pending list (signoff/pending), which CI
prints.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| function_typical, gain at 1 GHz in transient | at least 14 dB | 15.77 dB | | met |
| function, gain at 1 GHz in transient | at least 14 dB | 15.77 dB | 14.52 dB (ss_cold) | met |
| gain_high, lowest over 0.4 to 2.5 GHz | at least 14 dB | 14.57 dB | 13.25 dB (ss_cold) | pending |
| gain_step_min | at least 10 dB | 10.92 dB | 10.07 dB (ss_hot) | met |
| gain_step_max | at most 14 dB | 11.13 dB | 11.85 dB (ff_cold) | met |
| s11_high | at most -8 dB | -10.62 dB | -9.54 dB (ff_cold) | met |
| s11_low | at most -8 dB | -12.85 dB | -10.40 dB (ff_cold) | met |
| nf_high, worst over the band | at most 4.5 dB | 4.13 dB | 4.73 dB (ss_hot) | pending |
| balance_amplitude, worst of 20 mismatch samples | at most 1.5 dB | 1.08 dB | 1.58 dB (ss_hot) | pending |
| balance_phase, worst of 20 mismatch samples | at most 10 deg | 3.4 deg | 6.4 deg (ss_cold) | met |
| k_high, k_low | above 1 | 57.5, 830 | 46.8 (ss_hot), 695 (ss_hot) | met |
| delta_high, delta_low | below 1 | 0.60, 0.60 | 0.62, 0.63 (ff_cold) | met |
| startup_10ns, startup_10us | 0.95 to 1.05 | 1.000, 1.000 | 1.000 | met |
| power_high | at most 25 mW | 15.7 mW | | met |
| mixer_load (own row), switches on an output | at least 2 | 2 | 2 | met |
| iip3_high, model_gain | | | | pending, the model is not built |
| nf_1ghz (stretch) | at most 3.2 dB | 3.57 dB | | missed, gates nothing |

The noise bench prints the CG devices' share of the output noise at 1 GHz. At tt it is 4.2% at the
differential output and 34% at out_p alone, where nothing cancels it.

## Set-up

On a fresh machine of this kind, from the checkout:

```
bash scripts/install.sh && make typical    # the whole circuit in transient at tt
bash scripts/install.sh && make check      # sign-off of every configuration, then the tests
```

`make check` is the test command that CI runs. Other targets: `make netlist`, `make test` (the tcltest
suite alone), `make sim BENCH=ac CORNER=ss_hot` (one bench at one corner) and `make gmid` (the kit's
gm/Id tables under build/gmid, a design aid).

## Pins

| pin | kind | use |
|---|---|---|
| vdd, vss | supply | 1.2 V, from 1.08 to 1.32 V |
| rf_in | RF input | from the pad; its DC is about 0.21 V at tt (ac bench), set by RB, so the board source must be AC-coupled |
| hi_gain | static CMOS | 1 selects the high range, 0 the low range |
| lo_ip, lo_in, lo_qp, lo_qn | mixer gates | the benches hold lo_ip and lo_qp at vdd and the others at 0 |
| out_p, out_n | RF output | the mixer's RF terminals, where gain is taken |
| bb_ip, bb_in, bb_qp, bb_qn | baseband | the mixer's 2 pF capacitor nodes |

The followers are sized for an I and a Q switch conducting together on each output, which is what a
50% quadrature LO presents. A non-overlapping 25% LO loads each output with one switch at a time and
gives about 1.4 dB more gain at 2.5 GHz. That figure is from one `signoff sim` of the ac bench at tt on
the schematic, with lo_qp held at 0 in a local copy of the bench LO that was not kept.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the top level lombal.spice and the wire-load estimates |
| benches/ | one ngspice deck a bench, with the pad, source and LO includes |
| meas/ | Tcl measurements that turn bench output into figures |
| tests/ | tcltest tests, their own inputs in tests/cases/, and the list of known misses |
| scripts/ | set-up, the gm/Id sweep and the kit helper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |

## Tools

The build needs ngspice 45 with the kit's OSDI models, xschem 3.4, tclsh 8.6 with tcllib and tcltest,
GNU make, and the IHP SG13G2 kit under PDK_ROOT. It also needs `signoff`, the sign-off command
installed on this machine, which runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. Until the pending list is
empty the run ends in SIGNOFF OPEN.
