# lombal

lombal is a wideband noise-cancelling balun LNA for a direct-conversion receiver, built in IHP SG13G2 on
its 1.2 V MOS devices only. It takes a single-ended 50 ohm input from 0.4 to 2.5 GHz and drives the RF
side of a passive double-balanced I/Q mixer differentially, with no transformer. A common-gate (CG) stage
matches the input. A cascoded common-source (CS) stage on the same node has four times the CG
transconductance and a fifth of its load, so the CG channel noise reaches both outputs in phase and
cancels in the differential output. A static pin selects a high range and a range 10.6 to 11.9 dB
lower, and the input match holds in both. The core with its range switch is drawn in Magic. A
Verilog-A model of the high range serves system simulation.

The datasheet for receiver designers is [doc/datasheet.md](doc/datasheet.md), and the model is described in
[doc/model.md](doc/model.md).

```
 RFIN --pad and bondwire-- rf_in --+-- CG x4 ------------- R1a + R1b --- out_cg --Cc-- follower -- out_p --+
                                   |   RB to vss                         [Ct, low range]                  I/Q mixer
                                   +--Cc2-- CS x16 + cascode -- R2a + R2b -- out_cs --Cc-- follower -- out_n --+ (8 switches,
                                                  PMOS sources to vdd --+  [Ct, low range]                   4 x 2 pF)
 beta multiplier with start-up --> unit replicas --> vb_cg, vb_cs, vb_casc, vb_sf, vb_sink, vb_rel
 hi_gain --> two inverters --> PMOS across R1b and R2b, NMOS grounding Ct
```

out_p follows the input through the CG path and out_n is inverted through the CS path. Gain is
v(out_p, out_n) over the voltage at the pin RFIN. The followers sit in isolated p-wells with their
bulk on their source, so they have no body effect. Two PMOS sources beside R2 carry part of the CS
current, which keeps the CS and its cascode out of triode without shortening R2.

## Results

Every figure below is from the run `signoff run signoff/lombal.toml` of this revision (its table is
build/signoff/lombal/spec/table.md). In that run the balun core with its range switch is simulated from
its Magic extraction (wiring capacitance, parasitics = "c"), and the reference, replicas, followers and
mixer from their schematics with estimated wire loads. signoff labels such rows "on the schematic",
because not every block is extracted. The iip3_high, model_gain, model_gain_high and iip2_high figures come from the
model bench of the same run, which fits the Verilog-A model at each corner from block benches of that
circuit and runs the model (doc/model.md). The limits are the specification's.

The table of every row, with its limit, its value at tt and its worst corner, is the performance table
of the datasheet (doc/datasheet.md). `make datasheet` writes it, with the operating points by corner and
the plots, from build/signoff/lombal after that run, and `make check` fails when the committed datasheet
and the run differ (`make datasheet-check`). Every row of the locked limits is met, and the stretch row iip2_high is missed
and gates nothing. The specification's balance row names no range, so the project's own rows
balance_low_amplitude and balance_low_phase hold it to the low range as well, where the outputs are at
most 0.71 dB (tt) and 3.72 degrees (ss_hot) apart over 20 samples. The low range keeps the high range's
branch ratio because each trim capacitor sets its node's low-range time constant near its high-range
one (Ct2 is 2.6 times Ct1, as out_cs has about a quarter of out_cg's load in either range) and the two
range switches leave the same share, about 40%, of PMOS channel in each branch's low-range load.
The specification's corners and mismatch cover 1.08 to 1.32 V and -40 to 85 C, and no sign-off corner is
hot at 1.32 V, so the own rows balance_hot_amplitude and balance_hot_phase hold the balance row in the
high range at 1.32 V and 85 C with the devices and passives of tt, ss_hot and ff_hot. The phase holds
(8.46 degrees at worst), but the amplitude fails: 1.69 dB with ff devices (sample 4), 1.65 dB at tt and
1.60 dB at ss_hot, because the bias current rises about 20% from 1.08 to 1.32 V there and the CS branch
gains more from it than the CG branch. The row stands on the pending list after three attempts
(doc/failures.md).

nf_high is 4.37 dB at ss_hot. The noise bench takes the source at 290 K as the row states: its source
resistor is noiseless and meas/post_noise.tcl adds the source's 4kTR at 290 K, because ngspice 45 gives
a resistor written with temp=16.85 the noise of 317 K at every corner. The margin on balance_amplitude
(0.07 dB at ff_hot) is small, and the power at tt uses 24.2 of the 25 mW, so the 3 mW planned for the
LO drive are not free. signoff/lombal.toml ends in SIGNOFF OPEN, with balance_hot_amplitude as its only open item, and
signoff/lombal_core.toml in SIGNOFF PASS. The drawn core is judged on its own in `signoff run
signoff/lombal_core.toml`: zero DRC markers, an LVS match, 29,825 um2 and 809 fF of extracted wiring,
and the locked step row on the extracted core. The three planted faults are caught: the start-up
injector removed (startup_dead misses at every corner), the follower gate feed wired to vb_sink in
place of vb_sf (the model fitted on that circuit misses the own row model_gain_high at every corner), and one CS drain strap left off in
the layout (LVS).

Items outside CI are on the pending list (signoff/pending), which CI prints: the crossings and the
wiring resistance of the drawn core (doc/crossings.md). `make oppoint CORNER=...` prints every core,
follower and sink device's margin over Vdsat on the schematic, the capacitance on out_cg and out_cs by
contributor and the CG share of the output noise. At tt the CG carries 4.3% of the differential output
noise at 1 GHz. The design target of 50 mV over Vdsat holds at tt, ss_cold and ff_cold; the CS units
sit at 49 mV at ss_hot and the cascode at 18 mV at ff_hot (doc/failures.md).

## The drawn core

layout/lombal_core.tcl draws lombal_core with the kit's device generators. The 4 CG and 16 CS units of
25 um form one 4 x 5 common-centroid array, with the CG units spread over it and a CS unit between each
pair, a ring of shorted dummies and one shared substrate ring. The R1 and R2 rsil units sit in one row,
linked on the Metal1 of their heads, with R1a and R2a side by side at the row centre. Every wire and
via on a current path is sized for the largest corner current by the current-density rules of the
kit's process specification, and every change of layer uses a via array; the currents and limits sit
in the parameter block at the top of the script with the unit sizes. The load current of R2 comes
straight down onto the cascode drains, and out_cs is read at the R2a plate, on the XMPR route to the
top edge, so that the spine carries only the cascode's signal current. The low-range current leaves
the R2a and mid_cg plates through via arrays from Metal1 to Metal4, and the vss return is doubled on
Metal5 over the array. The cascode's gate strap is fed from both ends by a 3 um bus to its
decoupling. Every pin is on the block edge. The core's extraction in `signoff run
signoff/lombal_core.toml` gives 33 fF of wiring on out_cg, 93 fF on out_cs, 130 fF on g_cs, 153 fF on
d_cs and 62 fF on rf_in. Magic writes the
rppd without its EXTBlock layer, so layout/extblock.py adds it to the GDS with KLayout.

`make rc` extracts the core with wire resistance as well and runs the ac and noise benches at the five
corners (aids/lombal_rc.toml, outside CI). Its figures sit beside the capacitance-only ones in
doc/crossings.md. With resistance every step holds its 10 dB limit, but the wiring still costs more
than the 0.3 dB we allow against the capacitance-only run, 0.32 to 0.85 dB of gain and 0.30 to 0.48 dB
of NF, and gain_high (13.81 dB) and nf_high (4.84 dB) miss at ss_hot. The loss sits mostly in the
source contacts and cuts of the array units, the input route, the CS gate wiring and the range
switches' contacts, and stays on the pending list.

## Set-up

On a fresh machine of this kind, from the checkout:

```
bash scripts/install.sh && make typical    # the whole circuit in transient at tt
bash scripts/install.sh && make check      # sign-off of every configuration, then the tests
```

`make check` is the test command that CI runs. Other targets: `make netlist`, `make layout` (the core's
GDS under build/layout), `make test` (the tcltest suite alone), `make sim BENCH=ac CORNER=ss_hot` (one
bench at one corner), `make oppoint CORNER=ff_hot` (per-device operating point and load-node capacitance on the schematic, failing on a device under 50 mV over Vdsat), `make rc` (the core with wire resistance, outside CI),
`make crossings` (the crossings outside CI, doc/crossings.md), `make gmid` (the kit's gm/Id tables
under build/gmid, a design aid), `make model` (the Verilog-A model compiled by OpenVAF into build/model),
`make twotone` (the transistor two-tone at tt outside CI, doc/model.md), `make datasheet` (the datasheet's
performance table, operating points and plots, from the sign-off run in build/signoff/lombal and the GDS),
`make datasheet-check` (fails when the committed datasheet differs from that run), `make plots` (the
plots alone), `make ip` (build/ip/lombal.spice, the IP
netlist that the xschem symbol cells/lombal.sym pulls in) and `make example` (the symbol in an example
receiver schematic, netlisted and simulated).

## Pins

| pin | kind | use |
|---|---|---|
| vdd, vss | supply | 1.2 V, from 1.08 to 1.32 V |
| rf_in | RF input | from the pad; its DC is about 0.27 V at tt (0.18 to 0.30 V over the corners, the bias line of the ac bench), set by RB, so the board source must be AC-coupled |
| hi_gain | static CMOS | 1 selects the high range, 0 the low range |
| lo_ip, lo_in, lo_qp, lo_qn | mixer gates | the benches hold lo_ip and lo_qp at vdd and the others at 0 |
| out_p, out_n | RF output | the mixer's RF terminals, where gain is taken |
| bb_ip, bb_in, bb_qp, bb_qn | baseband | the mixer's 2 pF capacitor nodes |

The mixer switches are 4 um. Held on, each has about 450 ohm at tt and 760 ohm at ss_hot (the
datasheet's operating points, from the ac bench of the run above). Under a 25% LO each 2 pF baseband
capacitor is reached half the period, so its pole, 1/(2 pi 2 (Ron + Rout) 2 pF) with the follower's
27 ohm, is 51 MHz at ss_hot,
over twice a 20 MHz baseband channel. A wider switch would only load the followers more. The followers
are sized for an I and a Q switch conducting together on each output, which is what a 50% quadrature
LO presents. A non-overlapping 25% LO loads each output with one switch at a time.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the top level lombal.spice, the wire-load estimates and the users' symbol lombal.sym |
| model/ | the Verilog-A model of the high range |
| layout/ | the Magic Tcl script that draws lombal_core, and the EXTBlock fix-up |
| benches/ | one ngspice deck a bench, with the pad, source and LO includes, and the model bench's command |
| meas/ | Tcl measurements that turn bench output into figures |
| tests/ | tcltest tests, their own inputs in tests/cases/, and the list of known misses |
| scripts/ | set-up, the gm/Id sweep, the kit helper and the plot generator |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| aids/ | configurations outside CI: the operating-point bench, the transistor two-tone, the crossings and the resistance run |
| doc/ | the datasheet with its plots, the model, the design review table, the crossings and the design failures |

## Tools

The build needs ngspice 45 with the kit's OSDI models, OpenVAF, xschem 3.4, Magic 8.3, Netgen, KLayout
with its Python module (PYTHON_EXE), tclsh 8.6 with tcllib and tcltest, GNU make, gnuplot (Debian's
gnuplot-nox, which scripts/install.sh installs, for `make plots`), and the IHP SG13G2 kit under
PDK_ROOT. It also needs `signoff`, the sign-off command
installed on this machine, which runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. Until the pending list is
empty the run ends in SIGNOFF OPEN.
