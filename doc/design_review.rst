Design review
=============

The plan was reviewed before design work by reading it against the specification, and a second
reading of the plan later added three cases (G1 to G3 below). Every finding is listed with the fix
that stands in the sources, and with the test or run that covers it. "Run" means that the test has
been run on the current sources and its result is in the README or in the CI log. "Not run yet"
means that the test exists only as a plan or as a pending row.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The fast cold corner has the highest closed-loop bandwidth, so the ripple per millivolt of
       raw offset is largest there. At 0.6 mV of raw offset sigma, 20 seeds all pass the 100 mV
       ripple limit with only 77% probability.
     - serious
     - Raw offset sigma budgeted at 0.45 mV. Pair units sized and partitioned by the error-budget
       tool (16 units of 75 um x 1 um a side), sinks at about 900 um2.
     - offset_raw_sigma and ripple rows with their seeds at every corner. Run in CI.
   * - R2
     - Printing abs(vos) in a row judged by its sigma reads about 0.6 of the true sigma.
     - serious
     - The offset bench prints the signed offset.
     - offset_raw_sigma row at every corner, negative samples visible in spec/values.csv. Run in
       CI.
   * - R3
     - A bias enabled through the synchronizer, with EN just after a CLK edge, pushes READY
       past 60 us.
     - serious
     - Bias, CMFB and VCM enables follow EN through a level shifter, asynchronous in both
       directions. Only hold, the chopper gate and READY wait for the two-flop synchronizer.
       Settled time taken on a one-period sliding average.
     - wake bench with EN 50 ns before and 50 ns after a CLK edge, rows wakeup, function_tt and
       function at every corner. Run in CI.
   * - R4
     - The level-shifter pull-downs get 1.08 V of gate drive against the cross-coupled PMOS at
       3.6 V, -40 C and slow NMOS, a crossing that no locked corner holds.
     - serious
     - Pull-downs of 8 um against latch PMOS of 0.3 um x 2 um.
     - The level shifter's own bench (benches/ls.sp) at the crossings of ``make crossings``
       (doc/crossings.rst), outside CI. Run: it flips at every crossing, with 3.2 to 5.7 ns of
       delay, and at ss and sf, 3.6 V, -40 C it still flips with VDDD lowered to 0.8 V (schematic).
   * - R5
     - NMOS sinks at low gm/Id need up to 0.6 V of VDS when hot, more than the folding nodes
       were given, so loop gain falls.
     - minor
     - NMOS cascode gate from a diode stack of a sink replica and a cascode replica at their own
       densities. Second-stage input level chosen so that both stacks fit when hot.
     - VDS minus VDSsat margins of the first stage's stacks, from ``make margins`` (schematic, five
       corners, doc/stack_margins.rst), outside CI since the margins name devices inside the drawn
       block (R14), and at two hot crossings in ``make crossings``. Run: no margin below zero, the
       least 118.6 mV (PMOS cascode, ff_hot).
   * - R6
     - With EN low the start-up branch can inject into the bias, so a disabled chip draws current
       and may restart.
     - serious
     - Start-up pull-up gated by EN, and every bias line pulled to its off rail while EN is low.
     - supply bench prints idd_off_ua from a transient after EN falls, at every corner (project
       row idd_off, against the architecture's 1 uA). Run in CI. It is met except at ff_hot, where
       the sequencer's stdcell leakage gives 1.08 uA; that row is on the pending list.
   * - R7
     - The output chopper swaps the folding nodes between cascodes whose thresholds differ, which
       rectifies to a residual offset near the limit with near-minimum cascodes.
     - serious
     - Cascodes of 40 um2 each.
     - residual_offset row with its 20 seeds at every corner. Run in CI.
   * - R8
     - At ss_hot the input noise sums to just over the 25 nV/rtHz target, with the sinks and top
       sources dominant.
     - minor
     - Sinks of 45 um x 20 um at low gm/Id and long top sources (24 um x 8 um). Target restated
       as 24 nV/rtHz at ss_hot. The schematic gives 20.9 nV/rtHz at tt and 26.8 at ss_hot, so the
       architecture's target is missed at ss_hot while the specification's 30 nV/rtHz is met. A
       first noise bench drove the bridge in common mode and read near zero at the cold corners;
       its stimulus is now differential (design notes, noise referred by a common-mode gain).
     - noise row at every corner. Run in CI.
   * - R9
     - With the stdcell sequencer inside every chopper run, CI takes about 36 minutes.
     - minor
     - The sequencer is only in the wake and supply benches. Every other bench drives the level
       shifters from bench sources with 5 ns edges through 1 kOhm. The chop bench reads both ends of
       the clock duty range from one transient (design notes, CI time over its aim).
     - CI duration printed by .ci/run and recorded in the README. Run: 23 min 51 s on a clean clone
       (2026-12-25) before the first stage was drawn. With the extracted first stage, the analog
       configuration and the faults, 56 min 27 s, and with the model, the sequencer's bench and
       flow, 28 min 54 s (R16).
   * - G1
     - Gain follows gm_A / gm_B, which in weak inversion is the ratio of the two tail currents, and
       chopping does not average it. Tails of 40 um2 give about 0.67% of gain sigma, and no row
       sampled mismatch on the gain.
     - serious
     - Tails of 45 um x 4.5 um (about 200 um2, near 0.3% of ratio sigma by the case's
       arithmetic; the whole gain, with the pairs and the divider, shows 0.40% to 0.51%). The
       project row gain_mismatch holds the gain of 30 fixed-seed samples, both chopper phases
       averaged, to 98.5 to 101.5.
     - gain_mismatch row (bench gain_match) at tt, ss_cold and ff_cold. Run in CI. One run at all
       five corners gave gain sigmas of 0.40% to 0.51%, widest at the cold corners, and every
       sample within 99.17 to 101.13; the hot corners were then dropped from CI for its time.
   * - G2
     - While disabled the output common mode floats, and leakage can leave both outputs at VDDA.
       On enable the divider taps are at VDDA and pair B is cut off, so the top sources must carry
       more than twice their nominal current for the CMFB to recover.
     - serious
     - Two spill devices carry pair B's tail current into the folding nodes once the taps rise
       0.1 VDDA above VCM, so the top sources never need more than their nominal current. The
       CMFB's steering alone (a sense device a third of its reference) was not enough: three
       seeds at ss_cold held the latched state until the spill devices were added.
     - wake bench with the outputs held at VDDA (EN just before a CLK edge) and at VSS (EN just
       after) until EN rises, rows wakeup and function at every corner, with the common mode at
       the start printed. Each phase ran from both rails until the clean clone of 43d9ee3, with
       the same settling time within 0.01 ns at every corner. Until 6b31a73 the offset
       bench's operating points were ramped from zero and passed through this state at every
       seed; they now come from gmin stepping and do not.
       Run in CI. (Holding the outputs only until 8 us, as first written, let the disabled
       output stage pull them back to VDDA at tt and cold; the stage is now switched off while
       EN is low.)
   * - G3
     - The chopper phases take the CLK duty cycle, and the residual offset grows as Vos (2D - 1).
       An ordinary 45 to 55% clock gives many times the 30 uV limit.
     - serious
     - The port table in the README requires a CLK duty cycle of 50% within 0.2%.
     - chop bench at duty cycles of 49.8% and 50.2%, the worse printed (rows residual_offset and
       ripple). Run in CI.

Review of the first landing and of the plan for the drawn first stage
----------------------------------------------------------------------

A reading of the first landing against the specification, with short runs of its own at ss_cold,
ss_hot and ff_hot, added R10 to R13. A reading of the plan for the drawn first stage, the model and
the logic, with a 400-seed Monte Carlo of one pair, added R14 to R22.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - The start-up bench took its final bias current from the same run, so a bias that never
       started (13 pA) read 9.4 us at ss_cold and passed bias_startup.
     - serious
     - The start-up bench judges the bias against a floor of half the nominal current, taken from
       the multiplier's equation and not from the run, and prints the run's length when the floor
       is never reached. It runs every node from zero with a supply ramp and, in the same deck,
       EN rising with both supplies up, and prints the worse. The final bias current is the figure
       of the project row bias_current.
     - bias_startup and bias_current at every corner, and the fault startup_dead (start-up
       device's gate on VSS), caught by bias_startup. Run in CI (clean clone of 8e00129): start-up
       1.14 us at tt and 1.35 us at worst (ss_hot), bias current 1.93 to 4.19 uA.
   * - R11
     - With mismatch the output common mode sat up to 170 mV from VDDA/2.
     - minor
     - A sense pair twice as wide with less degeneration in tafbridge_cmfb, for more
       transconductance at balance, and the bias cell's multiplier and line mirrors twice as long
       and wide, which gave most of the error.
     - Project row cm_error (offset bench, 30 seeds, every corner, at most 100 mV). Run in CI:
       50.4 mV at worst (ss_hot, seed 12), extracted first stage. At the crossing ss_hot_bcs
       (``make crossings``) 36.8 mV without mismatch and 70.7 mV at worst of 5 seeds.
   * - R12
     - The measured differential crossing reaches 65.7 kHz at ff_hot, not the 44.6 kHz of R1, so
       the ripple is about 95 Vos and a fresh set of 20 seeds passes 100 mV about 94% of the time.
     - minor
     - R1 restated with the measured crossings: 45.2 kHz at ss_cold and 65.7 kHz at ff_hot on the
       schematic (loop bench). With a raw offset sigma of 0.36 mV the 100 mV limit sits at 2.9
       sigma. The drawn first stage did not move the crossings enough to change this, so no margin
       was gained here.
     - ripple row with its 20 seeds at every corner, and the project row crossing_dm. Run in CI
       on the extracted first stage: crossing 42.1 kHz (ss_hot) to 67.9 kHz (ff_cold), ripple
       74.7 mV at worst (ff_cold, seed 4).
   * - R13
     - EN is the sequencer's only reset, and nothing watches CLK.
     - minor
     - Both rules (EN low while VDDD comes up, CLK running while EN is high) stand in the README's
       operation section. The datasheet is not written yet.
     - README. The datasheet is on the pending list.
   * - R14
     - The loop bench named devices inside tafbridge_fs, which extraction renames, so every loop
       row would fail on the drawn block.
     - serious
     - No bench in CI names a device inside tafbridge_fs. The stack margins moved to ``make
       margins`` (schematic, five corners, results in doc/stack_margins.rst).
     - loop rows on the extracted first stage at every corner. Run in CI: stability_dm 88.7 deg
       and stability_cm 53.2 deg at worst.
   * - R15
     - A row on the crossing band read from the plan (29 to 44.6 kHz) fails the clean design, and
       the Miller fault leaves stability_dm met.
     - serious
     - Project row crossing_dm holds the differential crossing within 30 to 100 kHz at every
       corner. Faults miller_tenth and miller_tenth_cm (Cc at a tenth of its area) aim at it and at
       stability_cm.
     - Run by hand on the schematic: with the fault the crossing reads 522 kHz and pm_cm 4.4 deg at
       tt, and both rows fail at four corners (at ff_hot the faulted loop settles off balance at
       81.5 kHz). With the R11 cells the stronger CM loop goes unstable with the fault: in CI
       (clean clone of 8e00129) both faults are caught at ss_hot and ff_hot (pm_cm -26 and -36 deg
       in a run on those cells), while at tt, ss_cold and ff_cold the faulted operating point ends
       away from equilibrium and the loop bench prints no figure. Since the operating points come
       from gmin stepping (design notes), the faulted loop has its DC point at every corner: in CI
       on a clean clone of 6b31a73 both faults are caught at all five corners (crossing_dm 399 to
       633 kHz, stability_cm -41 to -29 deg).
   * - R16
     - CI used 198 CPU-minutes before the drawn block, the faults and the model were added.
     - serious
     - Measured by ngspice's iteration counts: the operating-point ramp ran at a fixed 10 ns step
       for 30 us past the ramp, and the chopped transients were held to a 20 ns step between clock
       edges. The ramp now stops 10 us after the supplies are up, the chopped and wake transients
       take up to 100 ns between edges, chop reads two periods at each duty cycle over 55 us, and
       the wake-ups start at 5 us. No row, corner or seed of the lock was cut.
     - CPU time printed by .ci/run. Run on a clean clone of 8e00129: 56 min 27 s and 334.6
       CPU-minutes with other simulations beside it; of 43d9ee3: 285.6 CPU-minutes. The model
       landing then ran each wake-up EN phase from one rail (both rails had given the same
       settling time), stopped the wake, supply and model transients at 70, 65 and 60 us, gave the
       chop bench trtol=50 and the offset and gain-match ramps a 4 us tail (each checked against
       the old figures, design notes), and the sequencer stopped clocking while disabled. Run on a
       clean clone of f9c3d7b, with the model bench and the flow: 29 min 49 s and 208.1
       CPU-minutes; of 73a7959: 28 min 54 s and 201.9, at the budget of about 200. The 175 aim
       before the model (about 186 without the model bench and the flow) was not reached then.
       The operating points now come from gmin stepping, with the ramp only as a fallback (the same
       figures; design notes, operating points by gmin stepping): run on a clean clone of 6b31a73,
       16 min 37 s and 115.8 CPU-minutes, and ci_time left the pending list.
   * - R17
     - A SystemVerilog bench that reports with $error would void its own run, and one timed from
       the internal release misses a synchronizer slip.
     - serious
     - benches/seq_tb.sv counts failures in an integer and prints only ``failures = N`` and
       ``unknown_outputs = N``, with no $error or $fatal. It checks hold and READY at the ports
       against the literal 4th and 11th rising CLK edges after EN, for EN at 20 phases of CLK,
       short EN glitches, back-to-back measurements, EN falling mid-measurement and CLK held low.
     - logic_bench and logic_reset (0 failures, 0 unknown outputs) and the fault ready_early
       (READY decoded one step early), caught, in CI on a clean clone of f9c3d7b. A synchronizer
       one stage short gave 5555 failures in a trial copy outside CI.
   * - R18
     - The kit's hv MOS mismatch adds dw and dl per instance, so it is no pure area law.
     - serious
     - Every area built from separate 75 um x 1 um units, 1 to 16 a device, 400 seeds at tt
       (``make montecarlo``, doc/budget_monte_carlo.rst, outside CI for its 5.7 CPU-minutes). The
       tool's closed form at zero correlation length plus a per-unit term from the one-unit run
       (0.799 mV against Pelgrom's 0.735) predicts every unit count within one standard error.
       Pairs A and B measure 0.274 +- 0.010 mV at eight units, 5.6% above the area law, and the
       raw offset budget becomes 0.462 mV against the 0.45 mV target and the 0.8 mV limit.
     - Run: ``make montecarlo`` (schematic pairs, tt, seeds 1 to 400), no unit count outside two
       standard errors.
   * - R19
     - The 20 fF estimates sit on nets between blocks, which drawing the first stage does not draw.
     - minor
     - Kept on every net between blocks in tafbridge_core. The extracted first stage adds its own
       wiring inside.
     - -
   * - R20
     - A unit drawn on the other branch can be read as a placement swap that LVS cannot see.
     - minor
     - The layout fault pair_unit_crossed wires one unit of pair A to ga2 and fx2 (7 and 9 units).
       layout/measure.py prints each pair's centroid separation from the GDS as the project row
       pair_centroids.
     - LVS with the fault (caught), and pair_centroids (0 um) in signoff/tafbridge_fs.toml. Run in
       CI.
   * - R21
     - About 20 us of the wake-up is sequencer timing that the model and the transistors share.
     - minor
     - The model bench prints settle_err_pct, the error on the settling time counted from the
       hold's release, beside wake_err_pct.
     - model bench at every corner, run in CI (clean clone of f9c3d7b): wake_err_pct 0.48% to
       1.19%, settle_err_pct 1.19% to 2.41% (ss_cold), so the analog settling agrees within 2.5%
       once the shared sequencer timing is left out.
   * - R22
     - A 5% window around n UT ln 8 / R would fail a healthy bias.
     - minor
     - The window only times settling; a dead bias is judged against half the nominal current.
     - bias_startup with the fault startup_dead, caught in CI.

Review of the drawn first stage, the model and the logic
--------------------------------------------------------

Three readings of the landed design at b2d9bc0, each hunting one kind of fault with short runs,
layout checks and mutations of their own, added R23 to R39. A reading of the plan for the next four
pieces of work against the landed design added R40 to R45, and a check of the plan against the
sign-off run added R46. Rows whose fix belongs to later work say "Not run yet".

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - With mismatch off the extracted first stage gives +2.68 uV of residual offset, because the
       chopper quads are placed by translation and the routing groups put one net of each pair
       beside another group, so mirror pairs of nets see unequal clock and wiring capacitance.
     - serious
     - Chopper quads mirrored, an off dummy switch at each end of a chopper group, VSS shield lines
       between routing groups. Built as one half and its image turned by 180 degrees with every
       net of side 1 exchanged for its partner (design notes: first stage redrawn).
     - Rows residual_symmetric (tafbridge.toml, chop bench with mismatch off, every corner, at most
       0.5 uV) and mirror_coupling (tafbridge_fs.toml, at most 0.1 fF). Run: signoff run of
       tafbridge_fs.toml on f202598, 0.0000 fF; signoff sim of the chop bench, -9.1e-9 uV at tt and
       -1.2e-8 uV at ff_cold. Run in CI on the clean clone of ee79c1b: 0.0000 fF, and under 0.001
       uV at every corner with the drawn divider.
   * - R24
     - The worst residual (24.9 uV, ss_hot, seed 10) is about 18 uV from the NMOS cascodes, which
       the output chopper swaps outside the chopping, so the 10 uV stretch row is out of reach.
     - serious
     - NMOS cascodes of sixteen times the area (80 um x 8 um) and PMOS cascodes of four times (80 um
       x 2 um), at their old W/L; the cascodes stay outside the chopping (design notes: residual
       offset from the NMOS cascodes).
     - Run in CI on clean clones of 31f4888, 8cc3662 and 0fab642: residual_offset at most 8.55 uV
       (ss_hot, seed 19), so residual_stretch is met on the locked seeds. make chop100 on 100 seeds
       at ff_cold and ss_hot: doc/chop100.rst.
   * - R25
     - The ripple row passes only because the 20 fixed seeds hold no large raw offset. ff_cold seed
       59 (1.46 mV) gives 145.5 mV, and about 3% of parts fail at ff_cold.
     - serious
     - A lower raw offset: pair units of 2.5 um in place of 1 um, sinks of twice the area. The row
       ripple_3sigma holds the ripple at three times the sigma of the 100-seed record (design notes:
       ripple over the raw offset's distribution).
     - Run in CI on clean clones of 31f4888, 8cc3662 and 0fab642: ripple_3sigma 51.5 to 79.0 mV
       (ff_cold) at 906 uV; ripple on the locked seeds at most 54.6 mV. make offset100 (302.0 uV)
       and make chop100 recorded in doc/.
   * - R26
     - LVS merges the pair units, so a missing end dummy or a clustered pattern passes every check.
     - serious
     - The drawn pattern compared with budget/partition.json row by row, a dummy at every row end.
     - Row pair_pattern (tafbridge_fs.toml, at most 0) with the planted faults pair_end_dummy and
       pair_clustered; tests/test_layout_measure.py. Run: signoff run of tafbridge_fs.toml on
       f202598, 0 errors, both faults caught (2 and 16 errors). Run in CI on the clean clone of
       ee79c1b.
   * - R27
     - Fill is not under control: the densities are far under the kit's rules and nothing is
       marked nofill, so a chip's fill would land among the clock and pair wiring.
     - serious
     - Mirrored fill drawn by the block's script, or nofill over the pairs, choppers and routing.
       Nofill chosen over the whole block (design notes: fill).
     - The nofill areas and the block's densities in the README's notes for chip integration;
       signoff's DRC of the marking (GFil.i). Run: DRC clean in CI on the clean clone of ee79c1b.
   * - R28
     - No guard rings: the substrate ties sit 150 um from the pair wells and the input switches
       share an unringed row with the sinks.
     - serious
     - P+ rings to a quiet VSS around each pair well and each chopper group.
     - Row rings (tafbridge_fs.toml, at most 0), DRC and LVS. Run: signoff run of
       tafbridge_fs.toml on f202598, 12 wells and groups, none unringed; DRC and LVS clean. Run in
       CI on the clean clone of ee79c1b.
   * - R29
     - The layout script does not carry to the other blocks.
     - minor
     - Terminals from the PCells' pin shapes, shared primitives, net groups and ports as each
       block's data (layout/parts.py).
     - The divider drawn with the same parts and judged by signoff/tafbridge_div.toml. Run in CI on
       the clean clone of ee79c1b: SIGNOFF PASS.
   * - R30
     - ``make`` on a fresh clone stopped after 5 s with no GDS, because the wake target did not
       depend on it, and CI ran only ``make test``.
     - serious
     - The wake target depends on the GDS, and .ci/run runs ``make`` and then ``make test``, both
       with an empty HOME. The wake plot's title names the extracted first stage.
     - Run: ``HOME=$(mktemp -d) make`` on a fresh clone of 5cd5b2f drew the GDS, ran the wake-up at
       tt (36.66 us, 100.18) and wrote the plot in 2 min 54 s; the clean-clone .ci/run of 83f87ae
       ran ``make`` and ``make test`` and passed.
   * - R31
     - The sequencer's bench never checked when the choppers start: a clock-gate latch transparent
       while CLK is high and a chop gated from hold_b both gave failures = 0.
     - serious
     - seq_tb checks chop's first rise on the 3rd rising CLK edge after EN, and exactly one chop
       pulse, rising and falling with CLK, in every CLK pulse after it, at every EN phase it runs,
       and the count of chop pulses of each measurement. A count outside the Gray sequence now
       starts the count again (1101 holds), and the bench forces each of the six illegal counts.
     - Faults gate_latch_high and chop_from_hold caught by logic_bench. Run in CI on a clean clone
       of 83f87ae, with ready_early. By hand on the bench of b2d9bc0 both mutations gave failures =
       0; on the new bench they give 84 each, and the old RTL 24 (illegal counts).
   * - R32
     - model_agreement, taken from EN, passes a model whose bandwidth is 30% high or 20% low, and
       the ripple term is never compared because Vos is zero without mismatch.
     - serious
     - The model bench fits the time constant of the period-averaged output after the hold's release
       for the model and the transistors (row model_tau, at most 5%, every corner). At tt two
       mismatch seeds give each seed's chopped offset from its own operating points, taken behind an
       idle sequencer so that the core draws the wake-up's own mismatch, and compare the model's
       ripple with the transistors' (model_ripple, at most 10%).
     - Run in CI on a clean clone of 83f87ae: model_tau 1.14% to 2.84%, model_ripple 2.73% and
       0.67%. By hand (model bench, five corners) a model with f_cl 30% high gave tau errors of 24%
       to 25% and with f_cl 20% low 21% to 24%, where model_agreement still passed at three and at
       five corners.
   * - R33
     - The flow synthesized its own netlist, not the one that every transistor row simulates, and
       its routed netlist passed a chop runt of 0.26 to 0.6 ns when EN fell while CLK was low. Two
       set_multicycle_path lines were refused in every stage.
     - serious
     - The flow places and routes build/seq's Yosys netlist (SYNTH_NETLIST_FILES) with timing-driven
       placement, gate cloning and buffer removal off, and eqy proves the routed netlist equal to it
       (row logic_equivalence). The clock gate takes CLK itself, so EN falling while CLK is low can
       no longer open it. The clear arc is timed and EN's path through it to the gate is bounded at
       5 ns. The multicycle lines were found applied, not refused (without them the setup slack
       reads -2500 ns), so they stay with a comment.
     - Run in CI on a clean clone of 83f87ae: logic_equivalence 0 of 122 partitions unproven, setup
       2.98 ns, hold 0.135 ns, 0 route violations, chop_runt 0.0069 mV (ss_hot) and 0.0041 mV
       (ff_cold), and the fault chop_gate_held (the old gate, routed netlist rebuilt) caught. By
       hand the old RTL's routed netlist gave 953 and 1065 mV.
   * - R34
     - bias_current has only a minimum, so a start-up device that never lets go passes.
     - minor
     - bias_current has a maximum of 8 uA; bias_n (at most 4) and startup_release (sx at most 200
       mV) check the start-up branch's final state.
     - Run in CI on clean clones of 31f4888, 8cc3662 and 0fab642: bias_current 1.93 to 4.19 uA,
       bias_n at most 2.22, startup_release at most 21.5 mV; the fault startup_held (xmsn's gate on
       VSS) caught by bias_current at 19.3 to 29.6 uA.
   * - R35
     - The wake, function and supply rows run without mismatch, so a chopper that never starts
       passes every whole-circuit row.
     - minor
     - The model bench's two mismatch seeds at tt run the whole circuit with the sequencer chopping
       the seed's own raw offset, and print its READY gain (row model_ready_gain) and its ripple
       against the model's (model_ripple).
     - Run in CI on a clean clone of 83f87ae: READY gain 100.358 and 100.355, and the fault chop_cut
       (the core's chop inputs tied to the rails) caught by model_ripple. By hand it gave READY
       gains of 102.64 and 94.80 and ripple errors of 3e5 and 8.5e5 %.
   * - R36
     - The PMOS cascode margin at ff_hot falls to 59 mV at 2.6 V differential, and the margins bench
       looks only at balance.
     - minor
     - make margins judges every first-stage stack balanced and at 2.4 V and 2.6 V differential
       either way, and lists each under 100 mV; the sink replica at half density and the PMOS
       cascode gate's diode at 1.31 um give every stack 100 mV.
     - make margins on f68295d (doc/stack_margins.rst): no stack under 100 mV; least 102.6 mV (top
       sources, ss_cold) and 103.9 mV (PMOS cascodes, ss_hot at 2.6 V). The second stage's swing
       stands on the pending list.
   * - R37
     - The raw offset "rose" from 354 to 460 uV with extraction only because the draws moved: 100
       seeds each give 495 uV extracted and 425 uV schematic, not significantly different.
     - minor
     - The README states the sigma from the 100-seed record and says that the earlier statement was
       wrong and why; sigma statements come only from 100 seeds or more, never from views compared
       seed by seed. The design notes made no such statement.
     - make offset100 on 27ee7c3 and 380c531 (doc/offset100.rst): 302.0 +- 21.5 uV at tt, extracted
       first stage.
   * - R38
     - Smaller points: an illegal Gray state stuck until EN toggled; the README's CLK-stop figure
       was 35 mV at one sigma; the README's tt column is a worst seed without saying so; the wake
       plot's title said schematic; the Monte Carlo record names no commit; the tails are not
       common-centroid; no prBoundary; overlapping zero-size labels; pins 0.7 um apart.
     - minor
     - Mended here: the illegal count (R31), the CLK-stop figure (46 mV from the 460 uV sigma, and
       since the lower raw offset 30 mV from the 302 uV of the 100-seed record), the tt column, the
       plot's title. The layout points come with the redrawn first stage, and the Monte Carlo
       record's commit with its next run.
     - seq_tb's illegal-count case; the README. Layout: prBoundary, labels of 1.5 um on Metal4 pins
       2 um or more apart on the top edge (the pin views in doc/tafbridge_fs.png), doubled vias,
       tails as four units a side drawn ABBA. Run in CI on the clean clone of ee79c1b: DRC and LVS
       clean, gain_mismatch 99.44 to 100.61 (98.67 before the tails were split).
   * - R39
     - With CLK stopped after READY, READY stays high while the output moves by -26 to +52 mV.
     - minor
     - A clock monitor that drops READY and holds the output within two periods of a lost clock.
     - Not run yet: the lost-clock rows.
   * - R40
     - A ripple row pinned at a 1.4 mV raw offset cannot keep margin at both ff_cold and ss_hot by
       lowering the bandwidth, because the passives alone spread f_cl by 1.54.
     - serious
     - The row holds the ripple at three times the recorded sigma, with the offset injected inside
       the chopping and mismatch off, so only the offset's part is scaled. Lever built: the lower
       raw offset; the bandwidth that follows the clock was weighed and not built (design notes).
     - Run in CI on clean clones of 31f4888, 8cc3662 and 0fab642: ripple_3sigma met at all five
       corners (at most 79.0 mV, ff_cold), crossing_dm 37.2 to 59.2 kHz.
   * - R41
     - A divider drawn only into the models configuration is never judged by DRC or LVS.
     - serious
     - The drawn divider gets its own configuration with the locked gain row, and a row on its
       ratio's spread.
     - signoff/tafbridge_div.toml: DRC, LVS, the locked dc_gain_div_drawn row, div_ratio_sigma and
       div_pattern. Run: signoff run on 5b34239, SIGNOFF PASS, gain 100.17 (tt), 100.26 (ss_hot),
       100.14 (ff_cold), ratio sigma 0.0744%, no pattern error; the same in CI on the clean clone
       of ee79c1b.
   * - R42
     - CI as first planned would pass 150 CPU-minutes, and a settling time read from the 1% band
       jumps by whole periods, so a 5% row on it is noise.
     - serious
     - Mismatch rows at tt on the model bench's own runs, faults aimed at short benches, the model
       compared on a fitted time constant.
     - CPU time printed by .ci/run: the clean-clone run of 83f87ae, with ``make``, the model's
       mismatch row and its fault, the routed sequencer, the runt row and its fault, took 16 min 57
       s and 84.8 CPU-minutes on an otherwise idle machine, and of af98f3e 16 min 11 s and 82.1
       CPU-minutes with every figure equal. On the machine of a later session the same kind of run
       costs about twice as much: 31f4888 took 194.4 CPU-minutes, and 0fab642, with at most four
       simulations at a time and fewer time points in the start-up, gain and supply benches, 37 min
       42 s and 126.0 CPU-minutes (127.7 from /proc/stat); f3fccb4, the same benches, 36 min 53 s
       and 123.8 CPU-minutes with every figure equal.
   * - R43
     - The stdcells' Verilog has zero delays, so no gate-level Icarus run shows the EN-fall runt;
       timing EN to chop against chop's 1000 ns output delay reads -991 ns; and returning every
       illegal count to the start would also reset the legal final count 1101.
     - minor
     - A transistor run of the routed netlist with EN falling while CLK is low (benches/runt.sp, at
       ss_hot and ff_cold); EN's path to the clock gate timed through the clear arc, with a 5 ns
       bound at the gate's enable pin, and cut only past the gate; 1101 holds itself while every
       other count outside the sequence returns to 0000.
     - chop_runt and its fault, logic_setup_slack and seq_tb's illegal-count case, run in CI on a
       clean clone of 83f87ae.
   * - R44
     - Every resize, added device or redraw gives the fixed seeds new draws, and a fresh set fails
       the ripple row at ff_cold about half the time.
     - serious
     - The circuit change landed first and alone; the redraw of the first stage is the next work.
       The layout followed the new sizes with the present script.
     - Run: the locked ripple row at ff_cold after the change, in CI on clean clones of 31f4888,
       8cc3662 and 0fab642 (53.6 mV at worst, seed 17). After the single redraw (symmetry,
       rings, pattern check and nofill together): 43.0 mV at worst (signoff sim on f202598, and
       with the drawn divider in CI on the clean clone of ee79c1b, seed 2).
   * - R45
     - The clock monitor as first planned could not drop READY with CLK stopped, had no 3.3 V clock,
       and would trip on every wake-up.
     - serious
     - A second asynchronous clear combined with EN, a monitor on the ungated clock through its own
       shifter, within the idd_off budget.
     - Not run yet: the lost-clock rows, seq_tb's lost-clock cases and idd_off.
   * - R46
     - The project rows latchup_tie_distance and wide_line_space measure rules that signoff's own
       DRC already runs on the cell.
     - minor
     - Both rows, their code and their tests removed, so that signoff's DRC alone judges those
       rules.
     - signoff's DRC on the drawn cell. Run: clean in CI on the clean clone of ee79c1b.
