Design review
=============

Before any design work the plan was held against the requirements, and concrete cases were worked
through it without simulation. Each finding came with a failing case. The table keeps each
finding, its severity, the fix now in the design, and the bench or run in this project that covers it.
A finding whose cover needs the corners, the mismatch run or the model says so; those runs are part of
the signed-off configuration, and what they still miss is on the pending list.

R13 to R23 came from a second review, of the first landing at five corners. Its failing cases are the
figures measured at that review on the landed schematics. Their fixes name the run of this revision
that shows them. The corner work changed sizes only, so the plan needed no new topology review.

The figures of a failing case are the hand estimates made against the first plan. Figures in the fix
column name the run that made them. Bench figures are from the schematic netlists with estimated wire
loads, at tt, in ``signoff run signoff/lombal.toml``. Sizing runs were scratch decks that are not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A CG of 2 x 10 um at 1 mA runs at 50 uA/um, gm/Id under 10 and gm+gmb at most 12 mS, so Rin is 75 to 89 ohm and the core gain is 3 to 6 dB low.
     - fatal
     - Every device sized by gm/Id from the kit's curves. The CG is 4 units of 25 um at 12 uA/um (gm/Id 12) and 1.2 mA (``ac`` operating-point print), with gm+gmb 16 mS (sizing runs).
     - ``make gmid`` tables; the ``ac`` and ``sparam`` benches at tt (gain and S11 rows).
   * - R2
     - A CS drop of gm2 R2 / (gm/Id) with 0.15 V overdrive puts out_cs at 0.12 to 0.26 V at ss_hot, in triode.
     - fatal
     - The CS runs at the CG's current density, so its drop matches the CG's. out_cs sits at 0.60 V and the CS Vds is 0.27 V against a Vdsat of 0.17 V at tt (``ac`` operating-point print).
     - The ``ac`` bench prints Vds, Vdsat and Id of every core device at each corner.
   * - R3
     - gm ro is only 15 to 20 at L 0.13 um, so the branch gains, Rin and a plain R/4 range step all shrink.
     - serious
     - Budgets use R in parallel with ro. The CS is cascoded. The low-range segments were set from simulated loaded gains.
     - ``ac`` (step rows) and ``sparam`` (S11 rows) at every corner.
   * - R4
     - The high range rolls off at 2.7 to 3.7 GHz and the low range does not, so the step at 2.5 GHz falls to 7 to 9.6 dB.
     - fatal
     - Trim capacitors (cap_cmim, 0.5 pF on out_cg and 1.3 pF on out_cs) are grounded by NMOS switches in the low range. The switch capacitances were counted, and the range switches were sized down after they showed in the 2.5 GHz gain.
     - ``ac`` step_min_db and step_max_db at every corner.
   * - R5
     - A 28 mS follower into a 20 um switch and 5 pF loses 4.5 to 6.2 dB, so the high-range gain falls under 14 dB at ss_hot.
     - serious
     - Mixer switches are 8 um with 2 pF baseband capacitors. Each follower loads two switches, because the I and Q switches of an output are both held on. In the sizing runs at tt the followers and mixer lost 3.7 dB at 0.4 GHz and 5.4 dB at 2.5 GHz, more than the budget, and the margin was moved into the core loads.
     - ``ac`` gain_high_min_db at every corner.
   * - R6
     - vb_sf needs 1.02 to 1.07 V at ss_cold while the PMOS mirror tops out near 0.95 V.
     - serious
     - The follower output sits at 0.25 V, so vb_sf is 0.90 V at tt (``ac`` bias print). The sinks run 15 um fingers matched to their replica.
     - ``startup`` and ``function`` at ss_cold.
   * - R7
     - A CG replica resistor of k x RB for a two-unit core leaves vb_cg 0.15 V low.
     - serious
     - The replica resistor is (CG units x k) x RB, and the replica drain sits near the core's CG drain voltage.
     - ``balance`` rows and ``function_typical`` at tt.
   * - R8
     - With the CS Miller capacitance, rf_in carries 0.9 to 1.3 pF and S11 reaches -7.7 to -8.8 dB at 2.5 GHz.
     - serious
     - The CS is cascoded. The CG and CS gate capacitance, the cascoded Cgd and the pad are all in the benches.
     - ``sparam`` s11_high_max_db at every corner.
   * - R9
     - The noise budget left out the growth of the CS term and the CG residue, so NF at ss_hot and 2.5 GHz is 4.0 to 4.6 dB.
     - serious
     - n = 4 was taken in place of 3. The ``noise`` bench runs first at ss_hot in the corner work. The kit's rsil and PSP devices were shown to make noise in .noise.
     - ``noise`` nf_high_max_db at every corner; ``tests/noise_models.test`` (rsil against 4kTR within 2%, sg13_lv_nmos gamma 0.84).
   * - R10
     - Toggling hi_gain steps the follower gates by 0.36 to 0.5 V and cuts them off for about 100 ns.
     - minor
     - The ``function`` bench reads the high range first, drops hi_gain at 30 ns and reads the low range at 240 ns, after five follower-gate time constants.
     - ``function`` bench.
   * - R11
     - A 1 uF block charges with a 100 us time constant in a transient, and a source at temp=290 sits at 563 K.
     - minor
     - Transients start from the operating point with a 50 pF block. The noise bench makes the source resistor noiseless and adds its 4kTR at 290 K in its post script, because ngspice 45 gives a resistor written with temp=16.85 the noise of 317 K at every corner.
     - ``power``, ``function`` and ``noise`` benches.
   * - R12
     - The CPU table counted a model mismatch sample at 3 s where each is a full model run.
     - minor
     - The table was recounted. The model is not built yet, so its CPU time is not measured.
     - Not covered yet: the model bench is on the pending list.
   * - L1
     - The benches held only lo_ip on, so each follower drove one switch. That is a non-overlapping 25% LO, which the pins never state. Ordinary 50% quadrature phases keep one I and one Q switch on at every instant. With both on, gain_high_min_db is 1.4 dB lower at tt than with lo_ip alone (``signoff sim`` of ``ac`` at tt on the schematic, once with lo_qp held at 0 in a local copy of the bench LO that was not kept).
     - serious
     - Every bench holds lo_ip and lo_qp at vdd, so each output drives two switches, and the followers and core are sized for that load. The pin table states the LO that the design is sized for.
     - The shared bench LO in every bench; the own row mixer_load, which counts the switches conducting on each output in the ``ac`` operating point; ``ac`` gain_high_min_db.
   * - R13
     - At ff_hot (1.08 V, 85 C, fast devices, low R) the load drop is 0.76 V, so the CG and the CS cascode sit at Vds 0.09 V against a Vdsat of 0.21 and 0.24 V. Gain 11.5 dB, step 5.8 dB, S11 -7.4 dB.
     - fatal
     - The CG takes 7 mirror units, R1 is 19 units and the R2 strings 10 and 9, and the cascode bias replica holds the CS 25 to 48 mV over Vdsat. ff_hot gives 14.1 dB of gain_high with the core extracted (``signoff run signoff/lombal.toml``; 14.8 dB on the schematic before the layout). The CG sits at Vdsat and the cascode 35 mV under it at ff_hot (``make oppoint CORNER=ff_hot``), short of the 50 mV target; the attempts are in doc/failures.md.
     - Every row at ff_hot; ``make oppoint`` prints Vds, Vdsat and Id of every core, follower and sink device.
   * - R14
     - With the start-up injector removed, both supply ramps still start the reference, so no bench shows the start-up circuit at work.
     - serious
     - The ``startup`` bench releases nb from 0 V with the supply up and prints bias_ratio_dead 150 ns later, 1.001 to 1.008 at the five corners. The planted fault removes MS3; leakage then needs microseconds at tt, ss_cold, ss_hot and ff_cold, but starts the reference in about 100 ns at ff_hot.
     - Own row startup_dead; the [[fault]] startup_injector, caught at four of the five corners.
   * - R15
     - The low range rests on R1a in series with the PMOS on-resistance, so the switch sets much of the step (10.07 dB at ss_hot).
     - serious
     - A shunt low-range string through the switch left the spread over corners unchanged, because the spread comes from the high-range CG gain losing ro at the hot corners. Switches of 60 and 210 um then centred the step at 10.33 to 13.66 dB over the five corners with the core extracted; R38 and D4 give the present sizes.
     - ``ac`` step_min_db and step_max_db at every corner.
   * - R16
     - out_cg carries the dominant pole, so the CG branch runs 0.96 dB below the CS branch at 1.45 GHz (1.7 dB at ss_hot), and mismatch has too little of the 1.5 dB left.
     - serious
     - Not fixed. The phase rows now hold (worst 6.6 degrees), but the CG branch gain follows its Vds margin through gds, so the nominal imbalance at 1 GHz runs from +0.35 dB at ss_cold to -1.63 dB at ff_hot on the schematic (``make oppoint``). balance_amplitude is pending with three attempts.
     - ``balance`` rows at five corners; ``make oppoint`` prints the nominal imbalance.
   * - R17
     - The followers alone lose 2.1 dB and the sinks give 6.5 to 9.5% of the output noise at 2.5 GHz.
     - serious
     - The sinks run L 0.2 um. In a sizing run sinks at L 0.26 um gave 0.05 to 0.17 dB of gain and 0.01 to 0.08 dB of NF over the corners, so the sinks are not where the loss is. The follower size was left, because a larger follower loads out_cg (doc/failures.md).
     - ``ac`` gain_high_min_db, ``noise`` nf_high_max_db.
   * - R18
     - A core built to 18.5 dB gives about 13.3 dB at tt, because the loss after the core is 4.8 to 5.2 dB at 2.5 GHz.
     - serious
     - The core and total gains are printed side by side at every corner by ``make oppoint``; at tt the loss after the core is 3.5 dB at 0.4 GHz and 5.2 dB at 2.5 GHz, read there and not from the plan.
     - ``make oppoint``; ``ac`` gain_high_min_db.
   * - R19
     - Extraction renumbers the core's devices, so reads of @n.xlna.xcore.xmcg1 and onoise_n.xlna.xcore.xmcg* would void the ac and noise runs once the core is drawn.
     - serious
     - The judged benches read only nets and ports of the core. The per-device prints and the CG noise share moved to the oppoint bench, which ``make oppoint`` runs with ``signoff sim --schematic``.
     - ``ac`` and ``noise`` in ``signoff run``; ``make oppoint``.
   * - R20
     - One polynomial cannot meet model_gain at 1 GHz and run the two-tone at 2.4 GHz: the output falls 1.2 dB between them. If the transistor gain came from the same block benches, gain_error_db would be zero by construction.
     - serious
     - Each branch of model/lombal.va is a polynomial on its linear response, which is rational in f (a cubic over a quartic, written with ddt) and fitted from 0.2 to 5 GHz; the polynomial is taken at 2.4 GHz. The transistor gain comes from a whole-circuit AC (whole.sp, common.spice with its wire loads) in the same command, apart from the block benches of the core and of the followers. At tt the model gives 15.25 dB at 1 GHz against 15.05 dB on the transistors (``signoff sim signoff/lombal.toml model``, doc/model.md).
     - ``model`` bench: iip3_high and model_gain at every corner, iip2_high over 20 samples, in ``signoff run signoff/lombal.toml``; ``make twotone`` outside CI.
   * - R21
     - A one-row array of 22 units stretches out_cg over about 110 um, about 22 fF more.
     - serious
     - The 4 CG and 16 CS units form one 4 x 5 common-centroid array with the CG pairs at its centre, a dummy ring and one shared substrate ring, and out_cg leaves on its own edge track on Metal4. ``signoff extract signoff/lombal_core.toml lombal_core`` gives 24 fF of wiring on out_cg, inside the 35 fF budget. The contacts cover half of each finger of the large devices, which halves the drain and source stripes; the series resistance that adds is not in a capacitance-only extraction.
     - ``signoff extract``; ``balance`` and ``ac`` on the extracted core in ``signoff run signoff/lombal.toml``.
   * - R22
     - The reviewer held that slow devices with low resistors at 85 C and 1.08 V drop more than ff_hot.
     - wrong
     - Simulated at review: out_cg is 0.37 V there against 0.32 V at ff_hot. The case stays among the crossings (ss_lowrc_hot).
     - ``make crossings`` (doc/crossings.md).
   * - R23
     - gm.R1 of the CG is 7.4 at ss_cold against 9.3 at tt, so ss_cold is 2 dB short before any follower loss.
     - serious
     - Not fixed. The reference's own gm.Rref falls from 1.26 at tt to 1.12 at ss_cold and the CG gm.R1 from 7.8 to 6.1, with R1 taken as the DC drop over the CG current (``make oppoint``), because its pair moves toward strong inversion at -40 C. Three attempts (a pair at the core length, a CTAT resistor, a wider and longer CG) are in doc/failures.md. gain_high (12.70 dB) and function (13.80 dB) at ss_cold are pending.
     - ``ac`` gain_high_min_db at ss_cold; ``make oppoint`` prints ref_gm_r and cg_gm_r1.

Signal-path redesign
--------------------

R24 to R38 came from the third review, of the drawn core at five corners, and R39 to R41 from the
fourth, which added the wiring of the drawn core to the schematic node by node. They showed that the
open rows could not close by sizing alone. The plan was changed as follows and handed, with the
specification, to one reviewer who had no part in it.

- Mixer switches of 4 um in place of 8 um, chosen from the baseband side (see D9).
- Followers at five mirror units, sinks at L 0.5 um, follower output DC about 0.32 V at tt.
- Beta-multiplier pair at L 0.13 um and the core's density, CG at six mirror units, RB 245 ohm,
  R1 of 18 units, R2 strings of 6 and 7 units.

The plan above is the one the reviewer read. After the review and the redrawing, the followers moved
into isolated p-wells at 1.2 times the current and 160 um, the sinks to L 0.7 um, RB to 270 ohm and R1
to 17 units (doc/failures.md gives each step).
- Two PMOS sources beside R2 on out_cs, fed from a replica diode line through a 10 kohm filter, and
  a 360 um cascode. No source on out_cg, where its noise costs six to nine times more (R36).
- CS replica and cascode replica from four unit instances each.
- The range switch stays as PMOS across the upper segments (48 um and 180 um) with 0.8 pF trim
  capacitors; after the review the low-range balance set them at 51 and 204 um with trims of 0.5 and
  1.3 pF (D4). A DC-blocked rsil shunt to vss (R38) was not taken: on out_cs it would be about 30 ohm
  and need 13 to 30 pF of blocking capacitance, whose bottom plate and switch drain would put about
  300 fF on out_cs in the high range.
- The core redrawn with links on the layer of the rsil heads, via arrays and current-density widths,
  the CG units spread over the array and R1a and R2a at the row centre, and a make target outside CI
  that extracts resistance as well.

The budget on the schematic was gain_high at least 14.5 dB, NF at most 4.3 dB, step 11 to 13 dB,
S11 at most -9 dB, nominal imbalance within 0.5 dB and 3 degrees, 50 mV over Vdsat on every core,
follower and sink device, and 22 mW at tt. The reviewer worked the plan by hand and simulated
nothing, so where a finding disagrees with a measured figure the measurement stands. Scratch runs
named below are ``signoff sim --schematic`` runs of this revision's netlists, with the drawn core's
wiring capacitance added node by node where they say so; they are not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Each link between rsil units passed one Via2 cut at each end, about 18 ohm on a 27.5 ohm unit. With resistance extracted, gain_high fell from 13.42 to 10.13 dB and the step from 11.36 to 6.74 dB at tt.
     - fatal
     - Links on the layer that the rsil head carries, via arrays wherever a layer changes. ``make rc`` extracts resistance and capacitance and runs the ac bench at five corners. out_cs is read at the R2a plate and the low-range current leaves the R2a and mid_cg plates through via arrays. The cascode's gate strap is fed from both ends over a 3 um bus, which cut the gates' resistance to their decoupling from about 42 to 12 ohm and nf_high with resistance by 0.07 to 0.12 dB. The wiring still costs 0.32 to 0.85 dB of gain, 0.38 to 0.77 dB of step and 0.30 to 0.48 dB of NF against the capacitance-only run, more than the 0.3 dB allowed, and stands on the pending list; with resistance the step holds its limit at every corner, and gain_high (13.81 dB) and nf_high (4.84 dB) miss at ss_hot.
     - ``make rc`` (ac and noise) against the CI run (doc/crossings.md).
   * - R25
     - One 5 um replica device set vb_cs for all 16 CS units and gave about 85% of the amplitude-balance variance.
     - serious
     - CS replica and cascode replica from four unit instances each at the core's density.
     - ``balance`` rows at five corners.
   * - R26
     - The model is 0.39 to 0.55 dB above the transistors where the two tones sit, while model_gain checks 1 GHz alone.
     - serious
     - The model bench fits on the wire-loaded chain and prints gain_band_error_db, the largest model-to-transistor gain difference from 0.4 to 2.5 GHz, beside gain_error_db: 0.018 to 0.031 dB over the five corners in ``signoff run signoff/lombal.toml`` of the model repairs. doc/model.md takes the remaining IIP3 difference apart against ``make twotone`` at tt: the fundamental agrees within 0.003 dB, the block cascade gave way to one polynomial on the chain (0.46 to 0.73 dB from the transistors at five corners, against up to 2.68 dB), and the rest follows the tone spacing.
     - ``model`` bench at five corners; ``make twotone``; doc/model.md.
   * - R27
     - The model's block benches leave out the top-level wire loads, which explains 0.2 dB of model_gain.
     - serious
     - The chain deck of the model bench carries the lines of cells/lombal_wires.spice on the bench's ground. gain_error_db is 0.000 to 0.021 dB over the five corners in the same run, where it was 0.11 to 0.24 dB.
     - model_gain row.
   * - R28
     - Strings, out_cs, the d_cs trunk and the cascode columns carried more current than the kit's current-density rules allow for their widths and cuts.
     - serious
     - Every wire and via of the core is sized in layout/lombal_core.tcl from the largest corner current and the limits of the process specification (section on current density), which sit in its parameter block.
     - ``make rc``; the layout script's parameters.
   * - R29
     - The CG units sat as two pairs at the array centre and R1a and R2a about 100 um apart.
     - serious
     - CG units at sites (1,1), (1,3), (2,1) and (2,3), counted from zero, of the 4 x 5 array, with a CS unit between each pair and the centroid kept; R1a and R2a side by side at the row centre.
     - ``balance`` and step rows on the extracted core.
   * - R30
     - At ff_hot the CS cascode was 35 mV under Vdsat and the CG 3 mV over it; no check held the 50 mV target.
     - serious
     - PMOS sources beside R2 and a 360 um cascode. ``make oppoint`` lists every device under 50 mV and exits 1. Not met in full: the cascode keeps 18 mV at ff_hot and the CS units 49 mV at ss_hot; every device holds 50 mV at tt, ss_cold and ff_cold.
     - ``make oppoint CORNER=...``
   * - R31
     - The CG branch fell 4.6 dB from 0.4 to 2.5 GHz; out_cg carried about 240 fF.
     - serious
     - Mixer switches of 4 um, a 51 um range switch on mid_cg, a 12 um trim switch behind a 0.5 pF plate, followers without body effect. ``make oppoint`` prints each load node's capacitance by contributor; out_cg still carries 224 to 232 fF on the schematic (D2), and gain_high is met at every corner on the extracted core, 14.40 dB worst (ss_hot).
     - ``ac`` gain_high; ``make oppoint``.
   * - R32
     - The datasheet claims more for the model than it covers and leaves out operating conditions.
     - moderate
     - The model's input port is rfin, and the datasheet and doc/model.md state its scope (RFIN with the pad to out_p and out_n, high range, mixer held on with DC, fitted from 0.2 to 5 GHz, no AC coupling). The datasheet gains what a receiver designer sets around the IP and a table of operating points by corner (rf_in and output DC, switch and follower resistances, range-switch settling from the function bench). ``make datasheet`` writes that table and the performance table from build/signoff/lombal, and ``make check`` fails when they differ from the run.
     - ``make datasheet-check`` in ``make check``; tests/datasheet.test.
   * - R33
     - The injector fault failed at tt only through the 150 ns window.
     - minor
     - On the new reference the patched copy stays under 1% of its current 150 ns after release at all five corners; the patch header says so.
     - the injector fault.
   * - R34
     - out_cg may carry about 85 fF for a 1 dB fall at 2.5 GHz, or 125 fF for 2 dB.
     - serious
     - Not met: 224 fF on the schematic at ss_hot, and 33 fF of drawn wiring more (D2).
     - ``make oppoint``; ``ac`` gain_high.
   * - R35
     - out_cg and out_cs must share one time constant within about 15%.
     - serious
     - Not met: the ratio is 1.95 to 2.42 over the corners (``make oppoint``). The balance_phase row holds, 9.4 degrees worst on the extracted core (D2).
     - ``balance`` rows; ``make oppoint``.
   * - R36
     - A PMOS source on out_cg adds 2 gamma dV/Vov times the R1 noise.
     - serious
     - Sources only on out_cs, two 8 um units; a third unit cost 0.04 dB of NF at ss_hot in a scratch run and was left out.
     - ``nf_high`` at ss_hot and ff_hot.
   * - R37
     - The reviewer took Gin_cg from the ro-limited gain and found 59% of the CG noise cancelled.
     - partly wrong
     - The CG gives 4.3% of the differential output noise at 1 GHz at tt and 8.3% at ss_hot (``make oppoint``).
     - ``make oppoint`` CG share.
   * - R38
     - The 60 um PMOS in series with a 55 ohm segment did not track rsil, so the step spread 10.3 to 13.7 dB and reached 14.4 dB at a crossing.
     - serious
     - Switches of 51 and 204 um with trims of 0.5 and 1.3 pF hold the step at 10.64 to 11.86 dB over the corners on the extracted core. The step misses at one crossing (9.70 dB at ss_lowrc_cold), where the switch is slowest beside the lowest loads, and stands on the pending list. The shunt form was not taken (see the plan above).
     - step rows at five corners; ``make crossings``.
   * - R39
     - Even with every lever of the plan, NF stays about 0.2 dB over 4.5 dB at ss_hot once the drawn core's penalty is added.
     - serious
     - Closed on the extracted core with wiring capacitance: 4.37 dB at ss_hot with the source at 290 K (D1). With wire resistance as well it is 4.84 dB there (R24).
     - ``nf_high`` at ss_hot on the extracted core.
   * - R40
     - 8 um switches with a follower output 0.15 V higher leave the switches under 0.2 V of overdrive at ss_hot.
     - serious
     - 4 um switches with the follower output at 0.28 V at ss_hot; two switches per output stay on at every corner.
     - ``mixer_load`` row at five corners.
   * - R41
     - The drawn core's wiring costs about 0.84 dB of gain at ss_cold and 0.44 dB of NF at ss_hot.
     - moderate
     - The wiring per node is read from the extraction while drawing and budgeted (D1).
     - ``signoff extract``; ``ac`` on the extracted core.

The reviewer's findings on the changed plan follow. The failing cases are the reviewer's hand
estimates; the fixes give the figures of ``signoff run signoff/lombal.toml`` on this revision unless
they name another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the drawing's wiring added, the plan's own figures miss gain_high (13.58 dB) and nf_high (4.68 dB) at ss_hot: the schematic leaves 0.57 dB of gain and 0.23 dB of NF margin, and the wiring costs about 1 dB and 0.4 dB.
     - fatal
     - The wiring was added to the schematic node by node while sizing, and the levers went where it cost most: out_cs taken off the current path, followers in isolated p-wells (0.7 dB of gain), follower current 1.2 times, sinks at L 0.7 um, RB 270 ohm. On the extracted core gain_high is 14.40 dB and nf_high 4.37 dB at ss_hot. Power at tt is 24.2 mW against the 22 mW planned.
     - ``ac`` and ``noise`` at ss_hot on the extracted core; ``signoff extract``.
   * - D2
     - out_cg and out_cs differ in time constant by a factor of two (128 and 63 ps at ss_hot), so the branches part by about 17 degrees at 1 GHz and the CG noise cancels less at 2.5 GHz.
     - serious
     - Not fixed. The ratio is 1.95 to 2.42; equalising it would slow the CS branch or take more off out_cg than the follower and range switch allow. The phase error is 9.4 degrees at worst over 20 samples and five corners, within the row.
     - ``balance_phase``; ``make oppoint`` time constants.
   * - D3
     - gm_cs R2 and Gin_cg R1 differ at low frequency, and the branches balance at 1 GHz only through the slower out_cg pole; at fast corners the imbalance reaches 2 dB before mismatch.
     - serious
     - Nominal imbalance at 1 GHz on the schematic runs from -1.14 dB at ff_hot to +0.12 dB at ss_cold (``make oppoint``); at ff_hot it comes from the CG's Vds, so R1 went to 17 units. The worst of 20 samples is 1.43 dB at ff_hot, within the row by 0.07 dB.
     - ``balance_amplitude`` at five corners.
   * - D4
     - R1a/R1 and R2a/R2 are not in the same ratio, and the two switches not in the load ratio, so the low range is about 3 dB less balanced than the high range.
     - serious
     - Ct1 0.5 pF and Ct2 1.3 pF set each node's low-range time constant near its high-range one; switches of 51 and 204 um leave each branch about 40% PMOS channel. Low range 0.71 dB and 3.72 degrees at worst (2.59 dB, 11.30 degrees before).
     - ``balance_low`` rows at five corners over 20 samples.
   * - D5
     - About half of the low-range load is PMOS channel, which does not track rsil, so the step moves with every ohm of wiring and every corner.
     - serious
     - Partly. The trims flatten the step over frequency and it holds 10.64 to 11.86 dB at the corners, but it misses at the slow-device, low-resistor crossing at -40 C and loses 0.4 to 0.8 dB to wiring resistance (pending list).
     - step rows; ``make crossings``; ``make rc``.
   * - D6
     - The PMOS sources on out_cs sit in triode, with Vsd about 0.3 V against a Vdsat near 0.4 V.
     - wrong
     - ``make oppoint`` shows them 51 mV (ss_cold) to 196 mV (ff_cold) over Vdsat, with gm 0.95 to 1.6 mS a unit rather than the 3 mS assumed.
     - ``make oppoint`` at five corners.
   * - D7
     - The CG has 0 to 50 mV over Vdsat at ff_hot and nothing in the plan helps it.
     - moderate
     - Measured 72 mV with RB of 245 ohm. A longer RB (280 ohm) raised rf_in by 35 mV and cost the balance row at ff_hot, which confirmed the case; RB is 270 ohm and R1 17 units, and the CG holds 50 mV at every corner.
     - ``make oppoint CORNER=ff_hot``; ``balance_amplitude``.
   * - D8
     - The noise shares do not add up to the measured NF and so cannot set a budget.
     - minor
     - The shares were taken again from a scratch noise run at ss_hot, 2.5 GHz, with wiring added: source 38%, CS devices 14%, R1 8%, RB 7%, followers and sinks 17%, CG 5%, R2 4%, cascode 2%, PMOS sources 1.4%, mixer switches 1.4%. They set the order of the levers in D1.
     - ``nf_high``.
   * - D9
     - The baseband pole of the stated need, 4 Ron x 2 pF, is the single-balanced one and leaves out the follower's output resistance.
     - minor
     - Restated: each baseband capacitor of the double-balanced mixer is reached half the period, so the pole is 1/(2 pi 2 (Ron + Rout) 2 pF), 51 MHz at ss_hot with Ron 757 ohm and Rout 27 ohm from the ac operating point (datasheet, operating points), over twice a 20 MHz channel. Beside the devices and in the datasheet.
     - cells/lombal_mixer.sch; the datasheet pin notes.

Found after the review, with the conditions of the specification beyond the sign-off corners:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - At 1.32 V and 85 C the outputs are 1.69 dB apart (ff, 20 samples): the bias follows the supply and the CS branch gains more from it.
     - serious
     - Not fixed after three attempts (doc/failures.md); pending.
     - own row ``balance_hot_amplitude``.
