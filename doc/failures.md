# Design failures

Each entry is a failure met while the circuit was built, with its cause and the fix. The figures come
from the sizing runs made at tt, 1.2 V, 27 C while each block was built. Those decks were scratch work
and are not kept, so the figures are a record of the design steps, not signed-off results. The
schematic figures of the finished circuit are in the README.

## CS branch gain half of the budget
The first core had a 20 x 20 um cap_cmim as Cc2, about 0.6 pF. The CS gate then saw a divider of 0.85 and
the CS branch gave a gain of 2.7 where 5 was planned. The cap was sized from a wrong density. Cc2 is now
52 x 52 um (4 pF), and the divider is 0.89 at 1 GHz.

## Follower loss into two mixer switches
With a follower of 1.6 mA (gm 17 mS) the followers and mixer lost 5.8 dB at 1 GHz. Each output drives an
I and a Q switch in series with its 2 pF baseband capacitor. The followers now run 3.7 mA each. A follower
of 200 um at 5.2 mA gave only 0.2 dB more, so the current stopped there.

## Follower input capacitance on out_cg
A 200 um follower put about 90 fF of Cgd on out_cg through its 2 pF coupling cap. The CG branch lost
3 dB between 0.4 and 2.5 GHz while the CS branch lost 1.9 dB. The follower is now 100 um at 37 uA/um, and
a smaller follower of 60 um lost more in the follower than it gained at out_cg.

## Range-switch parasitics in the high range
PMOS switches of 60 um and 240 um and 0.6 pF trim caps on 40 um NMOS switches cost 1.1 dB of high-range gain
at 2.5 GHz. The PMOS switches are now 30 um and 120 um and the trim caps 0.4 pF on 24 um NMOS switches.

## Wide load resistors
Load units of rsil 4 um wide put about five times the substrate capacitance of a 2 um strip on out_cg and
out_cs. The units are now 2 um wide. The R2 strings carry 2.15 mA each, about 1.1 mA/um, which the layout
must check against the kit's current rule.

## Range step under 10 dB
With a 41 ohm unit, R1a of two units and the PMOS on-resistance in series gave a step of 9.6 to 10 dB. The
switch resistance adds to the short segment. A 27.5 ohm unit, with R1a two units and R2a half a unit,
gave 11.0 to 11.4 dB over the band.

## Trim capacitors off balance
A 0.15 pF Ct left the low range flatter than the high range, and the step fell from 10.9 to 9.6 dB across
the band. A 0.6 pF Ct did the reverse (11.0 to 11.9 dB). Ct is 0.4 pF.

## R2 strings left open
One edit of the core wired each R2 string's last unit to an inner node instead of mid_cs, so the CS
stage had no DC load and the CS branch gain fell to -40 dB. The ac bench showed it at once. The strings
were rewired and the netlist's R2 units checked by name.

## Wire load on a node that no longer existed
After a load unit was removed, the wire-load file still named the old chain node. The capacitor alone
on it made the matrix singular, ngspice fell back to a transient operating point, and the bias came
up in another state with the CG in triode (Vds 0.05 V). The ac analysis found the right point again, but
noise and S-parameters did not (S11 read -6 dB). The wire file was brought back in line with the
netlist, every bench now starts from a .nodeset of the running reference, and each bench stops with an
error when the reference current is off.

## Replica fingers unlike the core's
The follower and sink replicas were drawn for a 200 um follower and 15 um sink fingers, while the core
had a 100 um follower and 10 um sink fingers. Current per um depends on the finger width in this
model, so the sinks ran 19% low. The core sinks now use 15 um fingers, and the follower and cascode
replicas were resized to the core's density.

## Bias gates without RF decoupling
vb_cg and vb_casc reach the core through the replica's 10 kohm filters with 1.4 pF at the replica.
Those caps sit far from the core, so 2.4 pF cap_cmim decoupling was placed in the core on both gates.
Together with the replica fixes above, the tt gain rose from 14.1 to 14.6 dB and the NF fell from 4.27 to 4.13 dB.

# Corner work

The figures below come from `signoff sim` of the ac, sparam, noise and oppoint benches at the five
locked corners, on scratch copies of the netlists with one change each. Those copies are not kept.
The figures of the circuit as it now stands are in the README.

## CG and cascode in triode at ff_hot
At 1.08 V, 85 C with fast devices and low resistors the load drop was 0.76 V, so the CG had Vds
0.09 V against a Vdsat of 0.21 V and the CS cascode 0.09 V against 0.24 V. The gain was 11.5 dB, the
step 5.8 dB and the amplitude imbalance 4.9 dB. The drop is gm.R1 over gm/Id, and the CG gain is
limited by its own ro (gds.R1 is 0.7 at tt), so R1 buys little gain for its drop. The fix takes the CG
current from 7 mirror units instead of 8, shortens R1 from 21 to 19 units and the R2 strings to 10 and
9 units, and resizes the cascode bias (MCD 1 um, RCA half as long) so that the CS sits 25 to 48 mV over
Vdsat over the corners and the cascode gets the rest. ff_hot then gave 14.8 dB of gain_high on the schematic (`signoff run signoff/lombal.toml`
before the layout) and gives 14.1 dB with the core extracted, but the CG sits at
Vdsat and the cascode 35 mV under it there, short of the 50 mV target. Tried and dropped:
- CG and CS units twice as wide at three quarters of the current: ff_hot 14.7 dB, but S11 -7.5 dB at
  tt from the extra CS gate capacitance.
- CG units alone twice as wide: ff_hot 13.4 dB, phase imbalance 6.9 degrees at tt from the CG drain
  capacitance on out_cg.
- A cascode on the CG with its gate held 0.35 V above vb_cg: the cascode needs as much headroom as
  the shorter R1 gives back, and the phase imbalance reached 9 to 18 degrees.
- A CS cascode twice as wide: 0.7 dB less gain at tt from its drain capacitance on out_cs.

## Vds margin under the 50 mV target
`make oppoint` at the five corners on the schematic of this revision gives these devices under 50 mV
over Vdsat:
- the CS units at every corner, 25 mV at ss_cold to 48 mV at ff_cold;
- the sinks at ss_cold, 25 mV, where out_p sits at 0.16 V;
- the CG at ff_hot, 3 mV, and the CS cascode at ff_hot, 35 mV under Vdsat.
At ff_hot the CS and its cascode share about 0.1 V less than the two margins need, so moving vb_casc
only moves the shortfall from one to the other. The rows judge the result: ff_hot gives 14.1 dB of
gain_high and a step of 10.8 dB with the core extracted.

## Range step spread over the corners
With the cascode bias and load changes the step fell to 9.6 dB at ff_hot. Moving the low range to a
shunt string through the switch, so that the switch resistance is small beside a resistor, left the
spread unchanged (9.5 dB at ff_hot, 11.2 dB at ff_cold), because the spread comes from the
high-range CG gain, which loses ro near Vdsat at the hot corners. The switch topology stays. The PMOS
switches went to 45 um and 180 um, which centred the step at 10.9 to 13.0 dB on the schematic, and
to 60 um and 210 um once the core was drawn (see below).

## Gain at ss_cold (three attempts)
The beta multiplier's own gm.Rref is 1.26 at tt but 1.12 at ss_cold, because its L 0.5 um pair moves
toward strong inversion at -40 C, and the core's gm.R1 falls with it.
1. Reference pair at the core length, L 0.13 um and 13 uA/um: ss_cold 14.9 dB, but tt drew 17% more
   current and ff_hot fell to 10.4 dB. The reference's own gm.Rref then spread from 0.97 to 1.21.
2. An rppd resistor from nb to vss, to add a current that falls with temperature: the loop answered
   the other way, and ss_cold fell to 8.3 dB.
3. CG units of 50 um at L 0.2 um and three quarters of the current: ss_cold 13.1 dB, with 8 to 10
   degrees of phase imbalance from the larger drain capacitance on out_cg.
The circuit as it stands gives 12.70 dB at ss_cold (gain_high) and 13.80 dB in the function bench,
which stay on the pending list.

## Noise figure at ss_hot (three attempts)
1. Sinks at L 0.26 um: 4.66 dB at ss_hot, but 4.96 dB at ff_hot.
2. CG units twice as wide at three quarters of the current: 4.95 dB.
3. A cascode on the CG: 5.04 to 5.39 dB, because the branch imbalance lets CG noise through.
The circuit as it stands gives 4.76 dB at ss_hot and 4.57 dB at ff_hot, the best worst-corner figure
of the attempts, and stays on the pending list.

## Amplitude balance at the hot corners (three attempts)
The CG branch gain follows its Vds margin through gds, so the nominal imbalance on the schematic runs from +0.3 dB at
ss_cold to -1.65 dB at ff_hot while the cascoded CS branch holds.
1. One more R1 unit: -1.98 dB nominal at ff_hot, worse, because the CG compresses further.
2. R1 of 18 units with R2 strings of 9 and 8: -1.10 dB at ff_hot, but 0.35 dB less gain at every
   corner and 12.4 dB at ss_cold.
3. CG at L 0.15 um for its ro: -1.87 dB at ff_hot.
The worst of 20 samples is 2.16 dB at ff_hot and 1.69 dB at ss_hot, which stay on the pending list.

# Drawn core

## Wiring on the CS nets of the first drawn core
In the first drawing every unit device carried its own guard ring, so the gate and drain straps ran
beside vss rings, and the contact rows ran the full length of every finger. Extraction gave 179 fF on
g_cs, 178 fF on d_cs, 78 fF on out_cs, 48 fF on mid_cs and 61 fF on rf_in. With that core extracted
the gain at tt fell from 14.18 to 13.44 dB, the NF rose from 4.17 to 4.54 dB and the step at ss_hot
fell to 9.76 dB (`signoff run signoff/lombal.toml` at that commit). The array now shares one
substrate ring, the contacts cover half of each finger of the large devices, and the g_cs trunk runs
on the edge track. That gives 95 fF on g_cs and d_cs, 53 fF on out_cs, 34 fF on mid_cs, 45 fF on
rf_in and 24 fF on out_cg. The range switches were then widened to 60 and 210 um to centre the step
again.

## Function bench time-out on the extracted core
The extracted core holds 655 device instances, one a finger, against 48 on the schematic. The
function bench at 5 ps steps had not finished after 10 minutes at two corners. It now steps at 20 ps,
50 points a period of the 1 GHz tone, and a corner takes about 2.5 minutes.

## Model branch that answered with its denominator
The first Verilog-A branch wrote each state equation on the node of the state it differentiates, so
the nodes of the chain carried only a ddt term and no conductance of their own. In ngspice the CG branch
gave the right response and the CS branch, with the same coefficients, gave D(s) in place of 1/D(s)
(0.42 - 0.15j where 0.58 - 0.85j was due at 1 GHz, in a scratch ngspice deck of the model alone). Every state equation now sits on a node that has a unit
conductance to itself (x2 = dx1/dt / wn on node x2, the denominator on node x1), and both branches give
the response that the coefficients say.

## One second-order section per branch
A gain over one second-order section, fitted over 0.3 to 3 GHz, missed the product of the core and
follower responses by 10 to 12% rms (scratch fits to the tt model bench's AC tables), because the pad adds about 75 degrees of delay-like phase at 2.5 GHz and
the follower into the mixer has a shelf between 0.1 and 1 GHz. Each branch is now rational, a cubic over a
quartic in f / 1 GHz, fitted by Sanathanan-Koerner iteration over 0.2 to 5 GHz (0.3% rms at tt in a
scratch fit), and the input is a rational admittance, a quadratic over a cubic.

## Model IIP3 2.5 dB under the transistors
The first cascade of the core and follower polynomials counted the core's second harmonic in phase
with the fundamental where it meets the follower's square law. At tt the model gave an IIP3 of -2.67 dBm
(`signoff sim signoff/lombal.toml model` before the fix) against -0.18 dBm from the transistor two-tone (`make twotone`). The core bench now reads the second
harmonic's phase at out_cg and out_cs, and the cascade keeps only the part of the returned product in
phase with the fundamental. The model gives -1.78 dBm; doc/model.md splits the remaining 1.6 dB.

# Signal-path redesign

The redesign changed the mixer switches, the followers, the bias, the replicas and the core's
headroom relief, and redrew the core. On its schematic every row held at five corners before the
drawing was updated. The figures below are from `signoff sim` runs of the revision named, in
scratch copies of the tree; those copies are not kept. "With wiring" means the drawn core's
extracted wiring capacitance added to the schematic node by node, which reproduced the extracted
core's gain within 0.03 dB and its NF within 0.05 dB at ss_hot.

## Gain, step and NF at ss_hot on the first redrawn core
With the core redrawn for current density (links on the rsil heads' metal, via arrays, wide load
wires), the extracted core gave gain_high 13.45 dB, a step of 9.35 dB and NF 4.75 dB at ss_hot, against
14.45 dB, 10.49 dB and 4.29 dB on its schematic. The wide wires put 95 fF on out_cs, 148 fF on d_cs,
127 fF on g_cs and 33 fF on out_cg. Taken node by node, out_cg and out_cs each cost 0.4 dB of gain,
g_cs 0.14 dB of NF. What was done, in order:
1. Trim capacitors of 0.8 pF and range switches of 48 and 180 um: the step came back to 10.9 dB at
   ss_hot with wiring, gain 13.58 dB, NF 4.68 dB.
2. Load current taken straight down from the R2a plate to the cascode, with out_cs tapped off it:
   out_cs fell from 95 to 84 fF; gain 13.55 dB on the extracted core.
3. Followers in isolated p-wells with the bulk on the source (the kit's nBuLay well, modelled with
   its isolbox junctions), and their replicas the same way: 0.7 dB more gain at every corner
   (14.38 dB at ss_hot with wiring), NF down 0.04 dB.
4. Follower current 1.2 times (sinks of 24 fingers, follower gate replica at six units): gain
   14.67 dB, NF 4.57 dB, power 24.0 mW at tt.
5. Sinks at L 0.7 um, followers 140 um at the same current, trim switches of 12 um: NF 4.48 dB
   with wiring.
6. After the wiring resistance was cut (below), NF was 4.57 dB on the extracted core
   (`signoff run` of that tree). RB of 280 ohm in place of 245 ohm, and the CS contacts back over
   half of each finger: NF 4.45 dB and S11 -8.49 dB at ss_hot, but balance_amplitude missed at
   ff_hot (1.84 dB, sample 4), because rf_in rose 35 mV and the CG ran short of Vds there.
7. R1 of 17 units to give the CG its Vds back, with RB at 270 ohm and followers of 160 um: every row
   met on the extracted core (the figures in the README), with little to spare on nf_high and
   balance_amplitude.
Not kept: R1 of 19 units (amplitude balance 2.38 dB at ff_hot), R2 strings of 6 and 8 units
(1.93 dB), RB of 262 ohm with R1 of 17 units (NF 4.52 dB), a shorter R1 or R2 string (the
layout script has no room for it without a redraw), sinks at L 1 um (4 mV under Vdsat at ss_hot),
a third PMOS source (NF up 0.04 dB at ss_hot), followers of 70 um (gain down 0.4 dB), a 240 um
cascode (NF up 0.07 dB), seven CG mirror units with RB of 280 ohm (NF 4.42 dB, but the step fell to
9.2 dB at ff_hot, where the CG then runs out of Vds).

## Wiring resistance of the drawn core
The capacitance-only extraction that CI simulates cannot see wire and via resistance. `make rc`
extracts both and runs the ac and noise benches at the five corners (the noise bench since attempt 7).
Each attempt below compares it with the same tree's capacitance-only run, as gain_high and
gain_step_min gaps in dB.
1. Core redrawn with links on the rsil heads' metal, via arrays and current-density widths:
   0.90 / 1.08 at tt, 0.83 / 0.90 at ss_hot, 1.13 / 1.07 at ff_hot.
2. vss doubled on Metal5 over the array with via arrays and a wide TopMetal1 pin plate, wider
   range-switch risers, the low-range paths on wide metal with triple cuts, vb_cg to its
   decoupling on 2 um Metal4: 0.47 / 0.71 at tt, 0.51 / 0.68 at ss_hot, 0.75 / 0.73 at ff_hot.
   Zeroing one net's wiring at a time showed what is left: vss about 0.4 dB and rf_in 0.2 dB of
   gain (about 0.5 ohm from the CS sources to the pin, much of it in the units' own straps), out_cs,
   mid_cs and out_cg 0.2 to 0.4 dB of step each.
3. out_cs read on the XMPR route above the row, so the spine to the cascode is out of the low-range
   load: 0.52 / 0.58 at tt, 0.55 / 0.58 at ss_hot. The step gained 0.1 dB and the gain lost 0.05 dB,
   and the pin moved to the top edge, so it was not kept.
4. On the signed-off core, each net's extracted wire resistors were solved for the resistance
   between its device terminals (`make rc` at tt, a scratch script that is not kept). The CS
   sources see 0.52 ohm to the vss pin, 0.17 ohm of it in the contacts and single Via1 cut of
   the 80 source stripes (13.3 ohm each). The CG sources see 4.4 ohm to the rf_in pin, because
   the input climbs over the array to its bus and comes down the array's right side. The R1a
   head sees 7.2 ohm to the MSW1 drains (about 13 ohm a drain stripe), and the MSW1 sources 3.3
   ohm to the vdd pin. Magic's rsil heads come to 5.1 ohm a link against the model's 4.5 ohm, so
   the heads are not the cause. Contacts over the whole finger on both range switches, which
   puts two or three Via1 cuts on each stripe: the step gap fell to 0.59 dB at tt, 0.62 dB at
   ff_hot and 0.83 dB at ff_cold with the gain gap unchanged, but the drain capacitance on mid_cg
   and mid_cs cost 0.08 dB of gain and lifted nf_high at ss_hot to 4.510 dB on the
   capacitance-only run (`signoff sim signoff/lombal.toml noise --corner ss_hot` on that tree),
   so it was not kept.
5. rf_in taken below the cascode on a bus between the vb_casc and vss buses, in place of the route
   over the array and down its right side, with its column trunks tripled over the array and doubled
   on Metal5 across the cascode (scratch copies of the layout script, `make rc` beside
   `signoff sim signoff/lombal.toml ac` at tt, ff_hot and ss_hot). With a 2.5 um bus the gaps stayed
   within 0.01 dB of attempt 4's tree and nf_high at ss_hot read 4.496 dB; with a 4 um bus the gain
   gap fell by 0.04 to 0.06 dB and nf_high rose to 4.502 dB. The CG sources still saw 4.9 ohm to the
   pin, so the route is not where the input's resistance sits: each unit reaches its trunk through four
   Via2 cuts and each source stripe through one Via1 cut. Not kept. Moving the vss bus 3.9 um closer
   to the cascode changed the gaps by 0.02 dB and broke DRC, and was not kept either.
6. Wire and via resistances taken from the kit's Magic extraction rules (9 ohm a Via1 to Via4 cut,
   17 ohm a diffusion contact, 2.2 ohm a TopVia1 cut) and solved per path on the `make rc` netlist
   (scratch scripts that are not kept) showed that the low-range current of R2a crossed a stack of
   about 17 cuts a level from the heads' Metal1 plate to Metal4 (1.5 ohm), and that out_cs was read
   at the cascode end of the spine, so the spine was part of the load in both ranges. Kept: out_cs
   leaves on the XMPR route at the top edge, so it is read at the R2a plate and the spine carries only
   the cascode's signal current; a Metal1 to Metal4 via array under the whole R2a and mid_cg plates,
   dropping to the mid buses on Metal4 as wide as the plates; the Metal4 under the spine removed.
   The step gap fell by 0.16 to 0.27 dB at every corner (`make rc` beside `signoff run
   signoff/lombal.toml` of this revision, doc/crossings.md), and with resistance the step now holds
   its 10 dB limit at all five corners. The gain gap grew by 0.03 to 0.07 dB, because the spine no
   longer adds to the load. nf_high at ss_hot went from 4.4940 to 4.4951 dB. Tried in scratch copies
   of the layout script and not kept: out_cg read at its load as well, on a TopMetal2 line to the left
   edge (4.6 fF more on out_cg cost 0.05 dB of gain and took nf_high to 4.4997 dB at ss_hot, for no
   gain in the step); TopMetal2 over the lower supply rail with a TopVia2 array (0.01 dB of step,
   0.0007 dB of NF); TopMetal1 plates over the array on TopVia1 arrays along the Metal5 vss trunks,
   joined by TopMetal2 to the vss pin plate (the CS sources' resistance to the pin fell from 0.51 to
   0.42 ohm, but the plates' capacitance on g_cs, d_cs and the trunks cost 0.05 dB of gain on the
   capacitance-only run, took nf_high to 4.507 dB, and left the resistance run's gain unchanged); the
   vss and d_cs trunks of the columns of CS units alone widened into those columns' spare room, for
   more Via2 cuts onto each unit (the gain gap 0.02 to 0.04 dB smaller, nf_high 4.4974 dB at ss_hot);
   TopMetal1 and TopMetal2 over the rf_in bus and TopMetal2 down its line, on via arrays (both runs'
   gain rose by 0.02 dB through the pad, the gaps did not move, and nf_high reached 4.508 dB).
   Zeroing the wire resistors of vss, rf_in, vb_cg, g_cs and d_cs together in the ff_hot run brings its
   gain to within 0.01 dB of the capacitance-only run, and of mid_cs, vdd and mid_cg together brings the
   ff_cold step 0.18 dB above it (scratch copies of the run's netlist).
7. `make rc` now runs the noise bench as well. On the sixth attempt's core the wiring cost NF, not only
   gain: nf_high with resistance read 4.02, 3.81, 5.07, 3.28 and 4.53 dB at tt, ss_cold, ss_hot, ff_cold
   and ff_hot, so the drawn core misses nf_high at ss_hot by 0.57 dB once its resistance is counted.
   A scratch noise run at ss_hot, 2.5 GHz, on that netlist, with one net's wire resistors set to
   1 mohm at a time, put the largest part in vb_casc (NF 0.18 dB lower without its wiring), g_cs (0.17
   dB) and vss (0.12 dB), with rf_in, d_cs, out_cs and vb_cg at 0.01 to 0.04 dB each. The cascode
   gates reached their decoupling through 42 ohm on average (solved from the extracted wire resistors
   by a scratch script): one riser with a single Via2 cut onto the gate strap at its far left end, a
   0.6 um Metal4 bus 88 um long and a 0.4 um Metal3 drop, so the noise of that resistance reached
   out_cs through the cascode. Kept: a second
   gate riser at the right end of the strap, both risers on wide Metal3 with several Via2 cuts onto
   the strap, the bus widened to 3 um into the free band above the vss bus (narrow only under the
   rf_in column), and the drop to the plate 1.2 um wide on via arrays. The cascode gates now see
   11.7 ohm. nf_high with resistance fell by 0.07 to 0.12 dB at every corner (3.93, 3.72, 4.95, 3.21
   and 4.43 dB), and on the capacitance-only run nf_high at ss_hot rose from 4.4951 to 4.4978 dB. The
   gain and step gaps moved by 0.07 dB or less (doc/crossings.md); the gain with resistance fell
   0.04 to 0.08 dB at tt, ss_cold and ff_cold, a cause that no run separated. Tried and not kept: the g_cs trunks 0.73 um wide, for two Via2 cuts onto each CS gate
   strap, like vb_cg's (nf_high with resistance 4.91 dB at ss_hot, but 4.4997 dB on the
   capacitance-only run, and a DRC spacing error to fix); contacts over 85% of each finger of the CS
   units, for six contacts and two Via1 cuts on each source stripe (the gain gap 0.03 to 0.05 dB
   smaller, but nf_high 4.526 dB at ss_hot on the capacitance-only run and 4.96 dB with resistance,
   from the longer drain stripes on d_cs). Doubling the vb_cg bus on Metal5 has no room: Ct1's bottom
   plate and the Metal5 over the array fill that band.
The 0.3 dB target is not met. What is left of the gain gap sits in the CS units' source contacts and
their single Via1 cut a stripe with the four Via2 cuts a unit onto the vss trunk (about 0.3 of the
0.51 ohm to the pin, counted from the cuts and the extraction rules), in the same parts of the CG units and the input route (4.3 ohm to the pin), and
in the vb_cg, g_cs and d_cs wiring. The step gap sits in the range switches' stripe contacts and
risers, the supply rail, and the rsil heads: with postsim set the kit's model drops 2.25 ohm an end,
while Magic extracts about 2.6 ohm a head in a link and up to 3.5 ohm from an R2a head to its plate. Closing it needs the array units redrawn with
more contacts and cuts on the source side, which adds capacitance to g_cs and rf_in, where nf_high at
ss_hot has 0.002 dB of margin on the capacitance-only run. With resistance, nf_high misses at ss_hot
(4.95 dB) as well as gain_high (13.89 dB); the rest of that NF loss sits in the g_cs and vss wiring,
whose cures add capacitance on the same nodes. The NF margin would have to come first, and the
follower bias is where a stand-in found some: the constant-gm reference gives the followers 3.85 mA at
ss_hot against 5.97 mA at tt (`make oppoint` at both), and sinks 1.3 times as wide in a scratch copy of
the ss_hot noise deck, with the followers carrying the extra current, lowered NF at 2.5 GHz by 0.07 dB.
The same ratio at every corner would cost about 4 mW at tt, over the 25 mW limit, so it needs a sink
bias that does not fall at the slow, hot corner; that is a change of the bias plan, not made here. The
figures of the final core are in doc/crossings.md, and the item stands in signoff/pending.

# Model and datasheet

## Model IIP3 above the transistors
On the redesigned circuit with the wire loads in the block benches, the cascade of a core polynomial
and a follower polynomial gave an IIP3 0.93 dB above the transistor two-tone at tt and 2.68 dB above at
ff_cold (scratch `signoff sim` runs of the model bench and of the twotone bench at five corners). The
follower bench drove the followers through 500 ohm at the levels the core reached, not from the core's
own output, so its polynomial did not hold in the chain. The bench now fits one polynomial a branch on
the tones at out_p and out_n of the chain deck, which is 0.46 to 0.73 dB from the transistors at the five
corners. The follower fault then left iip3_high 0.73 dB over its limit at ss_cold, so it is caught by the
project's row model_gain_high, which the same model misses at every corner (doc/model.md).

## Range-switch settling beyond the function bench's window
The function bench reads the low range 210 ns after the range pin falls. The outputs are then still
about 60 mV above their operating point at tt and the low-range gain 0.35 dB above its settled value
(a scratch transient of the function deck at tt, set beside the ac bench's low-range gain at 1 GHz).
When the load segments short, the follower gates step with out_cg and out_cs, and the step reaches the
shared vb_sf node through the two gate-feed resistors, which recovers with a time constant of about
140 ns. Not fixed: the function rows judge the high range only. The function bench now times the return
of both outputs to within 5 mV after each edge, and the datasheet gives it per corner.

# Balance and noise benches

## Noise source at 317 K
The noise bench wrote its 50 ohm source resistor with temp=16.85 to sit at 290 K, and read NF as the
input-referred noise over 4kT Rs at 290 K. A lone 50 ohm resistor with temp=16.85 in ngspice 45 makes
the noise of 317 K at 27 C and at 85 C alike (a scratch .noise deck of the resistor alone), so nf_high
read about 0.15 dB high: 4.498 dB at ss_hot, where the source at 290 K gives 4.352 dB on the same core
(`signoff sim signoff/lombal.toml noise --corner ss_hot`). The source resistor in the noise bench is
now noiseless (noisy=0) and the post script adds the source's 4kT Rs at 290 K: F = 1 + v_n^2 / (4kT Rs).
Every NF figure in this file above this entry was read with the 317 K source.

## Low-range balance
With the range pin low the outputs were 2.59 dB and 11.30 degrees apart at ss_hot over 20 samples
(2.08 dB and 10.98 degrees at tt). The branch ratio at 0.1 GHz was within 0.1 to 0.5 dB of the high
range's at every corner, so the loads and switches kept their DC ratio; the fault was at 1 GHz. Both
trims were 0.8 pF behind 12 um switches of about 50 ohm: on out_cg (about 90 ohm in the low range) that
trim gave a time constant near the high range's but a lossy one, so the CG branch fell 1.4 dB from 0.1
to 1 GHz, and on out_cs (about 23 ohm) it gave 26 ps against 40 ps in the high range (scratch probe
currents on the two nodes in `signoff sim --schematic` at five corners). Tried in scratch schematic
copies: trims of 0.5 and 1.3 pF behind switches of 36 and 60 um balanced the low range within 0.5 dB
and 1.7 degrees but cost 0.3 dB of gain_high at ss_hot through the off switches' drains; a smaller Ct1
and a larger Ct2 behind the 12 um switches cost nothing in the high range, but dropped the step at
0.4 GHz by 0.15 dB. Drawn with Ct1 0.4 pF, Ct2 1.0 pF and range switches of 54.4 and 204 um (to raise the
step at 0.4 GHz again), the low range held 0.76 dB and 3.3 degrees, but the step fell to 10.01 dB at
ss_hot at 2.5 GHz: on the extracted core the high range falls 2.1 dB over the band there, and Ct2
behind the 70 ohm of its switch at ss_hot stops acting as a capacitor above about 2 GHz. Fix: Ct1 0.5 pF behind 12 um, Ct2 1.3 pF behind 18 um
(a 24 um switch held the step at 10.77 dB but took 0.12 dB of gain_high with resistance at ss_hot),
range switches of 51 and 204 um, which leave each branch about 40% PMOS channel in its low-range load.
The low range now holds 0.71 dB and 3.72 degrees; gain_high at ss_hot went from 14.48 to 14.40 dB and
nf_high from 4.35 to 4.37 dB; the step holds 10.64 to 11.86 dB and the crossing step at ss_lowrc_cold
rose from 9.39 to 9.70 dB (`signoff run signoff/lombal.toml`, `make crossings`, `make rc`).

## Balance at 1.32 V and 85 C (three attempts)
In the high range at 1.32 V and 85 C, which no sign-off corner covers, the outputs are 1.69 dB apart
with ff devices and low passives (sample 4 of 20), 1.65 dB at tt and 1.60 dB with ss devices and high
passives (`signoff run signoff/lombal.toml`, rows balance_hot_amplitude and balance_hot_phase). From
1.08 to 1.32 V at 85 C the reference current rises 14% (the pair's MN2 takes the whole supply change
on its drain at L 0.13 um) and the PMOS mirrors add 5%, and with it the CS branch gains 1.17 dB and the
CG branch 0.89 dB, because the CG's own output resistance, about 1.2 kohm at ff_hot, shunts R1 and falls
as the current rises. Held at its 1.08 V current in a scratch copy of the top level, the reference left
1.04 dB without mismatch at 1.32 V and 85 C (ff), against 1.45 dB. The attempts, each in scratch copies
with `signoff sim` on the extracted core unless stated:
1. The reference pair at L 0.26 um with twice the width: the current rose 11% over the supply range in
   place of 14% and the nominal imbalance at 1.32 V and 85 C fell to 1.18 to 1.29 dB, but gain_high at
   ss_cold fell to 13.95 dB, the case of R23 (a longer pair tracks the core's gm poorly at -40 C). MN2
   alone at L 0.26 um turns the reference into a threshold-difference one: with 8 um units it gave
   170 uA at ss_cold against 173 uA at tt, twice the intended current. A cascode on MN2, its gate held
   by a diode and a 38 kohm resistor fed from one mirror unit, with the start-up injecting into that
   gate as well, settled at a second operating point with MN2 in triode and 7 to 104 uA at the corners,
   where 69 to 171 uA are intended (scratch schematic runs at 1.08 and 1.32 V), and a diode of 1 by 2 um
   in place of the diode and resistor gave 6 to 19 uA; a gate shift of Iref
   times a resistor cannot serve the 2.5 to 1 spread of the constant-gm current within the headroom
   (at ss_cold nb sits at 0.61 V and pg at 0.625 V), and PMOS mirrors at L 1 um took the rise over the
   supply only from 19.5 to 17.9%.
2. R1 of 18 units, drawn (DRC and LVS of lombal_core pass in a scratch work tree), to bring the CG
   branch up to the CS branch: worse, 1.75 dB at 1.32 V and 85 C (ff, sample 4), and at ff_hot itself
   balance_amplitude 1.69 dB and balance_phase 10.1 degrees at ss_cold: the extra drop takes the CG's
   Vds and its output resistance at ff_hot, and the slower out_cg turns the phase.
3. The spread over the mismatch samples, found by setting mm_ok=0 block by block in scratch netlists
   (20 samples at 1.32 V and 85 C, ff, schematic): with the reference pair's mismatch off the spread fell
   from 0.15 to 0.094 dB and the worst from 1.75 to 1.55 dB; no other block moved it much. The pair's
   mismatch moves the reference current, which the balance follows as it follows the supply. A pair
   twice as wide at twice the current (26 diode and return units, Rref units 24.6 um long) left the worst
   at 1.67 dB (ff), 1.75 dB (tt) and 1.73 dB (ss_hot): no gain that 20 draws can show.
Also tried: 34 CS mirror units in place of 36 lowered the nominal imbalance to 1.18 to 1.23 dB, but the
worst of 20 stayed at 1.61 dB and gain_high at ss_hot fell by 0.18 dB, which the wiring-resistance run
would lose as well. The CG units and their replica at L 0.16 um, for more output resistance, left
1.44 dB without mismatch at 1.32 V and 85 C (ff) against 1.42 dB, and raised ff_hot's from 1.13 to
1.21 dB (scratch schematic runs). What the row needs is a bias current that does not follow the supply within 1.08 V
of headroom, or a CG branch whose gain goes with gm as the cascoded CS branch's does; a CG cascode needs
about 0.25 V more over the CG at ff_hot, which would leave R1 about 10 units. The row stands in
signoff/pending with 1.69 dB.
