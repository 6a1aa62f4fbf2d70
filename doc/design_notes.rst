Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that
stands in the sources now. All runs named here are schematic runs in ngspice at the typical corner
unless the entry says otherwise.

Solver time with mismatch on the divider
----------------------------------------

The 99:1 divider is made of repeated rppd units. With mismatch on, each unit carries its own
r3_cmc instance with internal nodes, and the default sparse solver took about 25 times as long on
the offset bench as without mismatch.

- Cause: the sparse solver's ordering on the many small resistor nodes.
- Fix: ``.options klu`` in every operating-point and transient bench. The noise bench keeps the
  default solver, because KLU breaks ``.noise``.

Undetermined cascode bias of the sinks
--------------------------------------

The first NMOS cascode gate came from a replica of the sinks whose own drain voltage was not set
by anything, so the sinks' VDS was left undetermined by the operating point.

- Cause: the replica sink had no defined bias of its own.
- Fix: a diode stack of a sink replica and a cascode replica, each at its own current density, in
  tafbridge_bias. The sinks now sit at their own VGS, above VDSsat at every temperature.

Common-mode loop phase margin of 26 degrees
-------------------------------------------

The first CMFB had one tail under its sense pair. The loop bench gave 26 degrees of common-mode
phase margin.

- Cause: too much loop gain, so the crossing came close to the pole at the top-source gates.
- Fix: split tails joined by a degeneration resistor (rdeg) in tafbridge_cmfb. At balance it
  carries no current, and it cuts the loop gain about three times. The loop bench now gives
  71.8 degrees at a 246 kHz crossing.

Misread common-mode loop break
------------------------------

Breaking the common-mode loop at the divider midpoint gave a positive loop gain.

- Cause: pair B also senses the output common mode through the divider taps, and through its tail
  closes a second common-mode loop that the break at the midpoint did not open.
- Fix: the loop bench breaks the common-mode loop at the second-stage outputs, where both paths
  pass.

Sign error in the loop-gain formula
-----------------------------------

The first loop bench had one sign wrong in Tian's formula, so the loop gain that it printed was
wrong.

- Cause: sign of one term of the formula.
- Fix: the sign corrected in benches/loop.sp. The typical run now gives 88.9 degrees of
  differential phase margin at a 54 kHz crossing.

Boolean test in ngspice ``let``
-------------------------------

An expression of the form ``let outside = a > b`` did not give a 0/1 vector in ngspice 45.

- Cause: ``>`` in ``let`` is not a boolean comparison there.
- Fix: the start-up bench builds the 0/1 vector from ``abs`` (see benches/startup.sp).

Operating point of the disabled circuit
---------------------------------------

The wake bench failed its operating point at every start condition (singular matrix inside the
level shifters, the hold switches and the divider, then gmin and source stepping failed, then the
transient operating point failed).

- Cause: with EN low nothing carries current, so most nodes sit between off devices and the
  matrix is singular to working precision.
- Fix: ``rshunt=1e12`` in the wake and supply benches, a 1 pA/V leak at every node, far below the
  junction leakage that it stands for. With it the disabled outputs settle at VDDA, the case in
  which pair B starts cut off. The bench also starts the outputs at VSS through a bench switch
  that opens before EN rises.

Operating points of the gain-match bench
----------------------------------------

The first gain-match bench took four operating points, one for each bridge sign in each chopper
phase, with ``alterparam`` and ``reset`` between them. Under mismatch at the typical corner, the
first operating point was singular under KLU, the one in chopper phase 1 failed on seed 14, and
on seed 12 ngspice's transient fallback ended short of the settled state and gave a gain of 108.

- Cause: every ``op`` starts from zero, and the closed loop with its long divider chain has no easy
  path to its solution from there. ``let`` vectors were also lost with their plot at each new
  ``op``.
- Fix: one transient that settles 40 us and steps the bridge, the chopper phase and the bridge
  again, reading the output after 40 us at each step, from an operating point found as described
  under "Operating points at the cold corners" below.

Operating points at the cold corners
------------------------------------

The first whole sign-off run found operating points by Newton iteration from zero, with
ngspice's transient fallback where that failed. At ss_cold and ff_cold 10 to 17 of the 30 offset
seeds failed outright, and many that converged gave offsets of about 9 mV or noise figures near
zero, which are no state of the working amplifier.

- Cause: Newton from zero reaches states far from the working one, and the fallback transient,
  started from the failed state with its default step, stops with "timestep too small" or short of
  settling.
- Fix: every operating point is now a 100 us pseudo-transient with the supplies ramped over
  20 us (``optran 0 0 0 10n 100u 20u``), with gear integration and ``rshunt=1e12``. Runs with
  100 us and 300 us agreed within 0.02 uV of offset at ss_cold, seed 1. A first step of 50 ns
  still failed on 14 of 90 seeds at the cold and fast corners; 10 ns passed on all of them. In
  the next whole run one seed of 150 (tt, seed 29) still stalled in the ramp's first steps; with
  ``chgtol=1e-15`` and ``abstol=1e-10`` it passed, with abstol alone it did not. In a later
  whole run (on a clean clone, with cshunt as well) two of 400 still stalled at the input node
  (offset at ff_cold, seed 22; chop at ss_cold, seed 6). With 1 pF at each bridge pin, for the
  pads and wiring, both converged, with the rest of their corners (60 offset and 20 chop runs).
- The pseudo-transient was then shortened to 50 us for CI time. On 59 seeds at ff_cold and
  ss_cold the offset agreed with the 100 us runs within 0.001 uV.
- The next whole run (50 us ramps, 1 pF pins) stalled once in about 460 operating points: the
  gain_match bench at ff_cold, seed 1, where the ramp ended with every node NaN. Single changes
  made that run pass (no cshunt, default abstol and chgtol, rshunt=1e11, or 20 ns ramp steps),
  and others did not (gmin=1e-11, a 40 us ramp, the sparse solver). The stall depends on the seed
  and the settings, not on the circuit, and the seeds are fixed, so each bench's runs are
  repeatable. With 20 ns steps two other seeds at ff_cold stalled. With the default abstol and
  chgtol all 30 seeds at ff_cold gave their values, equal to the old ones to six digits where
  those existed, so gain_match alone keeps the default abstol and chgtol, and its 90 runs were
  run again with it.
- A second try inside the deck (the same analysis again with 20 ns steps when the first left no
  result) gave the value, but the log keeps the first try's error, and signoff counts such a run
  as failed. The second try was not kept.

Noise referred to the input by a common-mode gain
-------------------------------------------------

The noise bench gave 14 nV/rtHz at the typical corner, but 0.05 and 0.01 nV/rtHz at the two cold
corners, and the closed-loop gain it printed at 200 kHz changed from 47 to 92 with no change in
the operating point.

- Cause: the AC stimulus sat in the bridge's lower return, which moves both inputs together. The
  gain used to refer the output noise to the input was a ratio of two near-zero differential
  voltages.
- Fix: balanced arms with the stimulus in series with each mid-point, in opposite phase. The
  output noise itself was unchanged; the input-referred figure at the typical corner is now
  21 nV/rtHz (signoff sim, noise, tt), inside the 24 nV/rtHz budget.

Latch with the outputs high at ss_cold
--------------------------------------

With the new operating points, 3 of 30 seeds at ss_cold (seeds 6, 14 and 25) settled with the
output common mode at 2.47 V instead of 1.5 V and the differential output at up to 0.93 V. Pair B
was off (its tail node at VDDA), pair A's current alone reached the sinks, and the top sources
carried 14 uA instead of 6.8 uA. The CMFB supplied exactly that at this common mode, so the state
held. This is the second case of the second plan review, and the CMFB's fourfold steering did not
cover it at 3.0 V and -40 C, because rdeg limits the steered current to the voltage across it.

- Cause: once the taps rise far enough above VCM to cut pair B off, the top sources must supply
  twice their nominal current, which the degenerated CMFB reaches only at the latched common mode.
- Fix: two spill devices (hv PMOS, 20 um x 1 um) from pair B's tail to both folding nodes, with
  their gates at 0.6 VDDA from the VCM divider. At balance they carry under 0.02% of the tail
  current. When the taps rise 0.1 VDDA above VCM they take B's tail current into the folding
  nodes, the top sources need only their nominal current, and the CMFB pulls the common mode
  down. All 30 seeds at ss_cold then gave offsets between -0.59 and 0.80 mV.

Output common mode 0.15 V above VCM
-----------------------------------

After the spill devices were added, the gain-match row missed at ss_hot (21 of 150 seeds over all
corners outside 98.5 to 101.5, the worst at 107). The output common mode sat 0.145 V above VCM at
tt and 0.19 V at ss_hot without mismatch, and up to 0.34 V on single seeds, where the spill
devices began to take pair B's current.

- Cause: at balance the CMFB sense tail, mirrored four times, gave 13% less than the top sources
  must carry (the sinks' current less the pairs'). The degenerated sense pair makes up the rest
  only with a large common-mode error, about 47 mV for each 0.1 uA.
- Fix: CMFB tails of 1.02 um and 3.06 um instead of 0.9 um and 2.7 um, the measured ratio of
  1.133 at all five corners. The gain-match row then gave 99.34 to 100.82 at tt and 99.47 to
  100.97 at ss_hot (signoff sim, gain_match, tt and ss_hot), and the CM phase margin stayed at
  70.8 and 68.9 degrees.

Timestep collapse on clock edges in the wake bench
--------------------------------------------------

In the second whole run the wake bench stopped at ss_cold and ff_cold with "timestep too small"
about 1.5 ns after a CLK edge (at 10.0, 22.5, 25.0 and 55.0 us), naming the input node or EN.

- Cause: the stdcell sequencer's sharp edges switch the level shifters and choppers at once.
  At -40 C the Newton iteration at the timepoint just after the edge did not converge, and the
  step was cut until it stopped. Nodes such as the inputs, held only by resistors and switch
  channels, carry almost no capacitance of their own in the models.
- First fix, not enough: ``abstol=1e-10 chgtol=1e-15``. A 30 us run at ss_cold passed, but the
  next 85 us runs at ss_cold stopped at 12.5, 32.5 and 72.5 us. Runs to 85 us (ss_cold, EN
  before a rising CLK edge) with the trapezoidal method, with a 2 ns maximum step, or with
  itl4=100, maxord=2, gmin=1e-10 or the default sparse solver stopped in the same way.
- Second fix, not enough: ``cshunt=1e-15``, 1 fF from every node to ground, far below the device
  capacitance at any node of the amplifier. One 85 us run at ss_cold then finished, but in the
  third whole run the wake bench stopped again at ss_cold (25.0 and 45.0 us) and at ff_cold
  (50.0 us), each about 1.5 ns after a rising CLK edge. The ramped operating points of the other
  benches keep cshunt: with it, the one operating point that had stalled in a run of the offset
  bench at every corner (ff_cold, seed 12) gave its value, and all 150 of the third whole run
  converged.
- Fix: all four wake-ups at ss_cold, with the outputs held until EN, were run with seven option
  sets. With cshunt alone, with the trapezoidal method, with the default sparse solver, or with
  itl4=50 and gmin=1e-13 they stopped on a CLK edge. They finished with cshunt at 1e-14, with
  cshunt and ``abstol=1e-10 chgtol=1e-15``, and with 1 pF on INP, INN, EN and CLK. The wake and
  supply benches now take the last two together: 1 pF at each input stands for the pad and
  wiring that a bridge and a clock come through (now in bench_bridge for the inputs, and in
  every bench's own bridge). All four wake-ups at ss_cold and at ff_cold then finished, and so
  did all five corners of the next whole run on a clean clone.

Wake-up from VSS did not start from VSS
---------------------------------------

The third whole run recorded the outputs' common mode just before EN. With the outputs held at
VSS until 8 us, it was back at 3.27 V at tt, 3.0 V at ss_cold and 2.79 V at ff_cold by 9.9 us, so
the wake-up "from VSS" started from near VDDA at those corners. Only the hot corners stayed near
0 V.

- Cause: while disabled, the second stages' gates (the first-stage outputs) float, and with the
  outputs pulled low the Miller capacitors take them low too. The common sources then conduct
  and charge the 10 pF loads back to VDDA within 2 us. No DC path exists, so the disabled supply
  current is not changed.
- Fix: the bench holds the outputs at the rail until EN rises and releases them in the 20 ns
  after. The common mode at 9.9 us is printed for each of the four wake-ups (cm_before_high and
  the others) so that the start is visible.
- The first run of that bench still read 1.37 V at ss_cold and 1.02 V at ff_cold with the
  outputs held at VSS through the switch's 1 kOhm: the disabled common sources, gates at 0 V,
  were sourcing over 1 mA. So a disabled chip would drive mA into an output that its user ties
  low. Fix in the circuit: a PMOS of 1 um x 2 um in each tafbridge_ss pulls the common source's
  gate to VDDA while EN is low. The disabled outputs now float. At tt the common mode before EN
  then read 0 V with the outputs held at VSS, the disabled current fell from 0.108 to 0.059 uA,
  and the raw offset sigma (353 uV at tt and ff_hot) and the loop margins at tt did not move.

Disabled current at the hot fast corner
---------------------------------------

The architecture allows a disabled IP under 1 uA. Run at every corner (signoff sim of the supply
bench), it reads 0.059 to 0.08 uA at tt, ss_cold and ss_hot, but 1.08 uA at ff_hot, of which
1.05 uA flows from VDDD: the leakage of the 30 stdcells of the sequencer at 1.32 V and 125 C. The
amplifier's own part is 0.03 uA.

- Cause: the sequencer holds its state on VDDD while EN is low, and the kit's stdcells leak about
  35 nA each at that corner.
- First attempt: none on the sequencer. The row idd_off was left pending with its best figure, and
  it runs the supply bench at every corner.
- Second attempt, fewer flops: hold and READY decoded from a Gray-coded count of the cycles since
  the release. One bit changes a cycle, so both decodes are free of glitches, and two flops of
  66 nA each go. In a sequencer-only deck at ff, 1.32 V and 125 C, with EN low and CLK running
  through 1 kOhm, the sequencer drew 0.944 uA against 1.045 uA before. That would leave the row at
  about 0.97 uA, too close to the limit.
- Third attempt, no switching while disabled: EN low holds the internal clock high (clk | ~en), so
  the flops and the latch stop toggling, and the 4x clock input buffer goes. The same deck read
  0.819 uA. The supply bench then read 0.854 uA at ff_hot and 0.010 uA at tt (signoff sim, supply,
  extracted first stage).
- Checked at transistor level (a sequencer-only transient at tt, ss at -40 C and 125 C, and ff at
  125 C, EN just before and just after a CLK edge): hold falls on the 4th rising CLK edge and READY
  rises on the 11th, each with one transition, and no chop pulse is shorter than half a period.
  The ss and 125 C case stopped on 'timestep too small' at CLK until the deck took the wake bench's
  options (cshunt, abstol, chgtol).
- Side effect in simulation: with the clock held, the RTL's flops only clear on a falling edge of
  EN, so a testbench whose EN starts at 0 with no edge leaves them unknown. The testbenches start
  EN unknown and drive it low, as the chip's core does when it comes up.
- Status: idd_off met at every corner and left the pending list.

CI time over its aim
--------------------

Two runs of ``.ci/run`` on a clean clone took 35 min 24 s and 37 min 27 s on 8 cores, against the
aim of about 30 minutes in the design review (R9). signoff keeps all 8 workers busy from one queue
of runs, so the time follows the CPU time of all runs; the chop bench had the largest share (100
runs, each with two 50 us chopped transients, each after its own 50 us operating-point ramp).

- Cause: each clock duty cycle had a transient and an operating point of its own, and the second
  spent 30 us settling to a state that differs from the first only by the residual's step.
- Fix: one 80 us transient, 10 periods at 49.8% duty and then 6 at 50.2%. The script reads the low
  end over the 4 periods ending at 50 us and the high end over the last 4. On all 100 runs (signoff
  sim, chop, five corners) the low end read exactly as before and the high end within 0.034 uV of
  residual and 0.009 mV of ripple, and the bench took 66 CPU-minutes.
- On a later machine, a run of ``.ci/run`` on a clean clone took 26 min 30 s before this fix and
  23 min 51 s after it, with the same figures (the residual offsets at 50.2% duty within 0.04 uV),
  so the time depends on the machine as well as on the benches.

Drawn first stage
-----------------

layout/tafbridge_fs.py draws tafbridge_fs from the kit's pmosHV and nmosHV PCells. Every unit is one
PCell of one gate, so the extracted netlist keeps the schematic's one instance a unit and its
mismatch draws. The pairs follow budget/partition.json: two rows of ABBAABBA and BAABBAAB, every
unit in one orientation, a dummy and a well tie at each row end, pair A in a well on sa and pair B
with the two spill devices in a well on sb. Each device drops its left diffusion to a Metal3 track
below its row and takes its right diffusion and gate to tracks above it, and each net's tracks meet a
Metal4 spine of that net to the right of the rows, where the ports are labelled.

- The first draw passed the kit's DRC deck and LVS (signoff run signoff/tafbridge_fs.toml --only
  drc,lvs). Its pair wells were drawn row by row, so each pair sat in two wells joined only through
  the tie net. The wells now span both rows of a pair, and the centroid measurement, which groups
  gates by well, found both devices of each pair in one well (8 and 8 units, centroids 0 um apart).
- The dummies stay in the extracted netlist as transistors with every terminal on the well net, eight
  more devices for every simulation of the first stage.
- The units are drawn with their width along y (75 um tall), so the drawn pitch differs from the
  budget tool's geometry, which lays units side by side along their width. The tool's choice (eight
  units, two-row common centroid) holds for every correlation length it sweeps, and the drawn pattern
  is the chosen one.
- The first extracted run (every row of signoff/tafbridge.toml on the extracted first stage, before
  the CMFB change) gave residual offsets of one sign on almost every seed, about +12 uV at tt
  against a spread around zero on the schematic, and 31.8 uV at ff_cold, seed 17.
- Cause: the routing's tracks and spines were packed at one pitch in a fixed net order, so one net
  of each differential pair had a neighbour of another net where its partner had none (fx1 beside
  sb, gb1 beside ga2, o2 beside inp, up to 35 fF apart), and the chopper rows placed each device's
  clock-gate line beside the next device's chopped diffusion, so z2 saw 7.2 fF from ph where z1 saw
  3.9 fF. A clock edge then puts unequal charge on the two chopped nodes, and the output chopper
  rectifies the difference into an offset.
- Fix: tracks and spines grouped by pair with 3 um between groups, the clock tracks placed next to
  the devices so that no clock line crosses a chopped net's track, and 3 um between devices in the
  chopper rows. In the extraction the pair nets' total capacitances now agree within 2 fF, and the
  worst clock coupling difference between the two nets of a pair fell from 3.3 fF to 1.1 fF (z1 and
  z2 to ph).

Monte Carlo bench of one pair
-----------------------------

The first pair_mc loop used an unbounded behavioural source of gain 1e9 to balance the pair, and on
seed 2 of a 2-seed trial it gave offsets near 1.3e5 mV.

- Cause: after Newton failed, gmin stepping converged to false solutions with gate B above 100 V.
- Fix: the loop output is bounded to +-50 mV by tanh, with a .nodeset at zero. In the 400-seed run
  every value lies within +-3 mV.

Output common mode at the crossing ss_hot_bcs
---------------------------------------------

``make crossings`` on the first landing's CMFB gave an output common mode 84 mV above VCM without
mismatch at ss devices with bcs passives, 125 C and 3.0 V, and up to 201 mV on 2 of 5 seeds.

- Cause: the top sources' current comes from the sink and tail lines, the CMFB sense tail from the
  second-stage load line, and their ratio drifts with the bias current. There the sense tail fell
  4.4% short of what the top sources need, and the degenerated sense pair made up the difference
  only with 90 mV of common-mode error.
- Fix: the R11 change to the CMFB (more transconductance at balance) and to the bias lines; the
  crossing was run again on the changed cells (doc/crossings.rst).

CI time at the drawn first stage
--------------------------------

Adding the extracted first stage, the analog configuration and the faults would have taken CI past
its budget, so we measured where the time goes with ngspice's own counts (rusage), which do not
depend on how busy the machine is.

- The operating-point ramp (``optran 0 0 0 10n 50u 20u``) steps at a fixed 10 ns, so each ramp took
  about 11,500 iterations whatever the circuit did, and every offset, chop, gain, gain-match, noise
  and loop run starts with one. Stopping it at 30 us, 10 us after the supplies are up, cut that by
  35 to 40%. On 20 seeds at ss_cold and ff_cold each (offset bench) all runs converged and the
  offsets agreed with the 50 us ramp within 0.13 uV.
- The chopped transients spent about 200 steps at each clock edge and were held to 20 ns between
  edges, where the output is a straight ramp. With up to 100 ns between edges and two whole periods
  read at each duty cycle (settling 25 us, then 10 us after the duty change), the chop transient fell
  from 10,543 to 5,181 points. On 20 seeds at ss_cold the residual offsets moved by at most 0.12 uV
  and the ripple by at most 0.013 mV.
- The wake-ups take up to 100 ns between edges and start at EN = 5 us instead of 10 us: 8,909
  points where there were 12,504, with the same settling time (36.35 us at tt) and gain. The supply
  bench reads the same currents at 100 ns.
- The gain-match transient holds the choppers and steps the bridge, so it may take 500 ns steps:
  all 30 gains at tt agreed within 1e-4 with the 50 ns runs.
- The extracted first stage adds about 15% to each simulation (eight dummies and 370 wiring
  capacitors); the matrix load time of one operating point rose from 15.2 to 17.8 s.

Common mode with mismatch (R11)
-------------------------------

With mismatch the output common mode sat up to 170 mV from VDDA/2 (30 seeds, ss_cold and ss_hot),
and 167 mV at ff_cold in a 20-seed run on the first landing's cells.

- Cause: the top sources carry the sinks' current less the tails', a small difference of two bias
  lines, so the mismatch of the beta multiplier and of the line mirrors moves the current that the
  CMFB must make up, and the degenerated sense pair (rdeg of 577 um) makes it up only with a large
  common-mode error.
- Fix: in tafbridge_cmfb a sense pair twice as wide with rdeg cut to 90 um, so more
  transconductance at balance, tails sized from the top sources' current at the five corners, and
  the top-source diode at half a top source, so that the pole at vtop stays above the CM loop's
  crossing; in tafbridge_bias the multiplier and line-mirror devices twice as long and wide. The
  project row cm_error then read 50.4 mV at worst over 150 runs (clean-clone CI run, extracted first
  stage), and stability_cm 53.2 deg at worst (ff_hot) against 67.1 deg before.
- Status: the clean-clone run of 8e00129 took 334.6 CPU-minutes (56 min 27 s on 8 cores) while
  other simulations ran beside it, against the aim of 175. Under a full machine the CPU time of one
  run rises several times over (the wake bench at tt took 20 CPU-minutes on a loaded machine against
  6.8 on an idle one), so the iteration counts above are the measure of the cuts, and the CI time
  stays open on the pending list (ci_time) until a run on an idle machine shows where it stands.
- Per-block split at ss_hot (10 seeds, mismatch on one block at a time): the bias cell gave about
  55 mV rms of common-mode error, the CMFB about 9 and the first stage about 2. Scaling the bias
  devices alone left about 38 mV rms (worst 98 mV), the CMFB change alone 33 mV rms (worst 78.5 mV).
- Side effect: with the Miller capacitor at a tenth (planted fault), the stronger CM loop is
  unstable. The faults are still caught at ss_hot and ff_hot, but at tt, ss_cold and ff_cold the
  faulted loop bench ends its ramp away from equilibrium and prints no figure. The loop bench does
  not yet handle an unstable loop with a figure of its own.

Start-up bench that passed a dead bias (R10)
--------------------------------------------

- Cause: the final bias current came from the same run, so a bias stuck at 13 pA read 9.4 us.
- Fix: a floor of half of UT ln(8) / R (n = 1, R from a resistor of the multiplier's size in the same
  deck, so at the corner's value), which a healthy bias exceeds 4.2 to 4.4 times at every corner, and
  a second case with EN rising on supplies that are already up. With the first landing's bias cells
  the faulted bias at ff_hot still started from leakage in the ramped case (0.89 us), and only the
  EN case caught it (18 us). With the present cells the fault reads 30 us at all five corners.

Wake bench cost and the disabled outputs' starting rail
-------------------------------------------------------

A clean-clone run of ``.ci/run`` at 43d9ee3, with a few single simulations and a place-and-route
run beside it, took 45 min 47 s and 285.6 CPU-minutes. Summed over the run folders, the wake bench took 93.5 minutes
(5 runs of four 80 us transients), chop 87, gain_match 35, offset 35 and supply 22.

- Cause: each wake run repeated both EN phases with the outputs starting at VDDA and at VSS, and the
  two starting rails gave the same settling time within 0.01 ns and the same READY gain to six
  digits at all five corners, because the hold and the CMFB set the output state before release.
- Fix: EN just before a CLK edge starts from VDDA and EN just after starts from VSS, so each rail
  is still run once, and each transient ends at 70 us (READY by 60.005 us, one period read after
  it, and the final value over the last two periods). One transient at tt took 213 CPU-seconds
  with the old sequencer at 80 us, 192 with the new one and 175 with the new one at 70 us, and the
  settling time at tt read 36.656 us as before. The supply bench reads its enabled current over 30 to 40 us and
  its disabled current 14 us after EN falls, in a 65 us transient.
- Tried and dropped: reltol=1e-3 in the wake deck halved its time points but read 29.2 us at tt
  against 36.7 us, and a 20 or 50 ns step in the operating-point ramp lost 1 and 6 of 30 seeds at
  ff_cold ('timestep too small').

Sequencer flow traps
--------------------

- With EN gating the clock, CTS inserted a dummy load whose output had no net, and the flow's
  final report hung for 27 minutes in its image step (GUI-0111). Fix: CTS_ARGS with
  -dont_use_dummy_load.
- The resizer swapped the clock gate's two AND inputs after synthesis, so the data checks that
  the constraints put on its pins compared the clock with itself the wrong way round (hold slack
  -0.85 ns). Fix: SKIP_PIN_SWAP.
- EN now reaches the chopper, hold and READY outputs through the clock gate. Those paths were
  judged against the 10 ns bound less the outputs' 1000 ns delay (setup slack -991 ns). They are
  false paths, because those outputs sit at their disabled levels whenever EN moves.


Model and transistor wake-up
----------------------------

The model bench takes G and f_cl from a closed-loop AC run and T_start from a start-up run, and its
first-order model then settles within 0.5% to 1.3% of the transistors' wake-up at tt, ss_cold and
ff_hot (signoff sim, 80 us records).

- The transistors settle 0.17 to 0.5 us after the model. Their output leaves zero about 70 ns after
  the hold's release, and their period-averaged output creeps by about 0.08% late in the record,
  which the 1% band just sees.
- The bias start-up was first read as the first crossing of 95% of its final current, which gave
  about 11 ns, because the start-up branch kicks the current to several times its final value.
  The bench reads the time after which the current stays within 5%, the start-up bench's own
  test: 0.44 to 0.53 us.
- With the sequencer's clock held while EN is low, the model's record stayed at zero at ss_hot and
  ff_cold: its testbench started EN at 0 with no edge, so the RTL's flops never cleared and hold
  stayed unknown. Fix: the testbench starts EN unknown and drives it low, as seq_tb does.
- The transistor wake-up and the model now stop at 60 us, settled by 46 us at the slowest corner,
  with the final value read over the last two periods: wake_err_pct 0.74% at tt and 0.73% at
  ss_hot, at 2.6 CPU-minutes a corner.

CI time at the model landing
----------------------------

The clean-clone run of 5721366 (model, sequencer bench and flow added, wake and supply shortened)
passed with SIGNOFF PASS on both configurations in 38 min 48 s, but took 279.1 CPU-minutes against
285.6 before, on an otherwise idle 8-core machine. Summed over the run folders: chop 112 minutes,
offset 35, wake 32, gain_match 28, model 16, supply 10, the faults 17.

- Cause: the CPU time of one run rises with the number of runs beside it. Six chop runs took 46 s
  each with three others beside them and 54 to 66 s with eight, so the wake bench's saving was
  partly taken up by the chop runs that filled its place. Each chop transient spent about 220 time
  points in the 250 ns after each of its 22 clock edges, with steps down to 3 ps.
- Fix: trtol=50 in the chop bench. On six seeds (ss_cold 7 and 16, ff_cold 4, ss_hot 10, tt 3,
  ff_hot 12) the residual offsets moved by at most 0.027 uV and the ripple by at most 0.016 mV
  against the default, with 30 to 43% less CPU time a run.
- Not taken: trtol=50 in the wake bench moved the settling time at tt from 36.66 to 31.66 us,
  one period, because the one-period average grazes the 1% band near 41 us. The wake and model
  benches keep the default.
- Fix: the offset and gain-match benches stop the operating-point ramp at 24 us, 4 us after the
  supplies are up, where the others keep 30 us. One offset run then took 9.8 CPU-seconds against
  11.6. All 150 offset runs (five corners) and the 60 gain-match runs at ss_cold and ff_cold
  converged. The common-mode errors agreed within 0.0001 mV, the gains exactly, the offsets within
  1.7 uV a seed (ss_cold, seed 26, at -775 uV) and the corner sigmas within 0.7 uV (0.15%). The
  other benches were not checked with the shorter ramp and keep 30 us.
- Result: clean-clone runs of ``.ci/run`` took 29 min 49 s and 208.1 CPU-minutes at f9c3d7b, and
  28 min 54 s and 201.9 CPU-minutes at 73a7959, with the same figures, both configurations SIGNOFF
  PASS. The chop bench's runs summed to 58 minutes against 112 before.

Operating points by gmin stepping
---------------------------------

After the model landing, clean-clone runs of ``.ci/run`` took 202 to 231 CPU-minutes with the same
benches (201.9 at 73a7959, 202.3 at ad22200, 230.7 at 24c727a), over the budget of about 200 and
the aim of 175. Summed over the run folders of the 24c727a run: chop 61.6 minutes, offset 32.6,
wake 30.1, gain_match 29.3, model 17.1, supply 10.9, the faults 11.3.

- Cause: the operating-point ramp steps at a fixed 10 ns, so every offset, chop, gain-match, gain,
  loop and noise run spent about 2,400 to 3,000 steps in it. With ngspice's rusage at tt on an idle
  machine, a chop run took 21.7 CPU-seconds, 9.5 of them in the ramp; an offset run at ff_cold took
  8.4 seconds, almost all in the ramp. Its time grew linearly with the ramp's length (13.3 s for
  48 us), so the steps never grew.
- Fix: ``optran 0 1 0 10n 30u 20u`` in every bench that includes the drive file, and in the model
  bench's AC deck: dynamic gmin stepping, with the ramp only if that fails, and no direct Newton from
  zero (the cause of the wrong states under "Operating points at the cold corners"). The ramp, now
  a fallback only, is 30 us in every bench again (the offset and gain-match benches had 24 us). An offset run
  took 1.7 to 2.3 CPU-seconds on six seeds at tt, ss_cold and ff_cold.
- Check (signoff sim of the offset, chop, gain-match, gain, loop and noise benches at their rows'
  corners and seeds, extracted first stage, against the clean-clone run of 24c727a): gmin stepping
  found the operating points of all 355 runs and the ramp never ran. Residual offsets moved by at most
  0.0004 uV, the ripple by 0.008 mV, the gains by 2e-5, the common-mode errors by 0.0001 mV, the
  loop and noise figures not at all. The offsets moved by up to 2.1 uV a seed (ss_cold, seed 26:
  -775.2 uV with the 24 us ramp, -777.3 uV with gmin stepping), and a 100 us ramp on that seed gave
  -777.3 uV: the 24 us ramp had stopped short, and gmin stepping gives the settled point. The corner
  sigmas moved by at most 0.9 uV. Those benches' run folders summed to 63 minutes against 145.
- Side effect: with the Miller capacitor at a tenth (planted fault), the faulted loop now has its DC
  point at every corner, and the loop bench prints its figures where it printed none at tt, ss_cold
  and ff_cold: both Miller faults are caught at all five corners (crossing_dm 399 to 633 kHz,
  stability_cm -41 to -29 deg).
- The model bench's Vos, the corner's offset without mismatch, reads 5e-9 to 2.4e-8 uV where the
  ramp had left 0.0002 to 0.01 uV: with no mismatch the circuit is symmetric.
- Result: the clean-clone run of ``.ci/run`` at 6b31a73 took 16 min 37 s and 115.8 CPU-minutes
  (230.7 at 24c727a), both configurations SIGNOFF PASS, every figure as before within the amounts
  above. Summed over its run folders: chop 38.5 minutes, wake 26.0, model 11.3, supply 8.8,
  gain_match 8.8, offset 7.3, gain 4.7, the faults 1.7.

Chopper start not checked by the sequencer bench (R31)
-------------------------------------------------------

seq_tb checked hold and READY against literal CLK edge counts, but never when the choppers start.
On the bench of b2d9bc0 a clock-gate latch made transparent while CLK is high (chop starting on the
2nd rising edge) and a gate fed from hold_b (chop starting on the 5th) both gave failures = 0.

- Fix: the bench checks chop's first rise on the 3rd rising CLK edge after EN, exactly one chop
  pulse rising and falling with CLK in every CLK pulse after it, none before, and the count of chop
  pulses of each measurement, at every EN phase it runs. The two mutations, planted as the faults
  gate_latch_high and chop_from_hold, give 84 failures each; READY one cycle early gives 2733.
- A count outside the Gray sequence (1000, say) held its value until EN toggled: the old RTL gives
  24 failures on the bench's new case, which forces each of the six illegal counts between edges.
  Fix: every illegal count returns to 0000 on the next edge, and 1101 holds itself, so the legal
  final count is kept. The sequence then repeats from the release: the hold opens two edges later
  and READY rises nine edges later.

Model agreement by time constant and ripple (R32, R35)
------------------------------------------------------

The row model_agreement compares the settling times from EN of the model and the transistors. About
20 us of each is the sequencer's count, which both share exactly, and a time read from the 1% band
moves by whole periods. With f_cl 30% high the row still passed at tt, ff_cold and ff_hot, and with
f_cl 20% low at all five corners (model bench, extracted first stage, 70 us records). Without
mismatch the raw offset is zero, so the model's ripple term and the chopping of an offset in the
whole circuit were never exercised.

- Fix: the model bench fits the time constant of the one-period average after the hold's release,
  for the model and for the transistors, from 1.5 periods after the release down to 2% of the final
  value. model_tau holds the two within 5%. It read 1.1 to 2.8% at the five corners, and 21 to 25%
  with f_cl 30% high or 20% low.
- Fix: with a mismatch seed (tt, seeds 1 and 2), the bench takes the chopped offset, half the
  difference of the two static chopper phases, from its operating-point run and runs the model with
  it. model_ripple compares the ripple at the record's end with the transistors' (2.7 and 0.7%),
  and model_ready_gain reads the whole circuit's READY gain (100.36 on both). The wake-up runs to
  70 us, two periods past READY. The fault chop_cut (the core's chop inputs tied to the rails) gave
  ripple errors of 3e5 and 8.5e5 % and READY gains of 102.64 and 94.80.
- Cause of a wrong offset: the kit draws mismatch in netlist order. The operating-point deck held the
  core alone while the wake-up has the sequencer ahead of it, so one seed gave the core other draws
  in the two decks. Fix: an idle sequencer is placed ahead of the core, as in tafbridge. The delvto
  of nine devices then agreed exactly, and with the choppers cut the READY gain moved by the
  predicted offset within 1.3%. The start-up deck keeps the core alone, because the sequencer
  nearly tripled its CPU time, and its T_start only places the bias start well before the release.
- The choppers' own switching leaves 1.7 mV of ripple at tt without mismatch (0.006 mV with the
  choppers frozen), which the model lacks. It moved the ripple of seeds 1 and 2 (20.3 and 42.8 mV)
  by +0.55 and -0.29 mV. A seed with a chopped offset below about 200 uV could fail model_ripple on
  it alone, so a change that gives the seeds new draws must be checked against this row.

Chopper runt when EN falls with CLK low (R33, R43)
--------------------------------------------------

The chopper clock gate was first clk_held AND gate_q. EN falling while CLK was low raised clk_held
through one gate, while gate_q fell only through the latch's clear, so chop passed the race as a
pulse. The runt bench on the routed sequencer of b2d9bc0's RTL read 953 mV at ss_hot and 1065 mV at
ff_cold, 88% and 81% of VDDD (routed netlist without wire parasitics, level shifter on its
schematic).

- Cause: two paths from the same EN edge meet at the AND gate, and the one that opens it is faster
  than the clear that closes it. Static timing did not see it, because OpenSTA leaves clear arcs
  untimed by default and the constraints cut EN's paths to chop. The stdcells' Verilog has zero
  delays, so no gate-level Icarus run shows it either.
- Fix: the AND gate takes CLK itself, which is low in that window whatever EN does. The runt bench
  now reads 0.007 mV at ss_hot and 0.004 mV at ff_cold (chop_runt, at most 108 mV), and the fault
  chop_gate_held, which restores the old gate, is aimed at it. The flow times the clear arc
  (flow/clear_arcs.tcl), and EN's path through the clear to the gate's enable pin is held to 5 ns.
  EN's paths on to the chop ports stay cut, because a bound there has the ports' 1000 ns output
  delay subtracted from it, and past the gate chop follows CLK's own edges.

Flow on the simulated netlist (R33)
-----------------------------------

The flow synthesized rtl/tafbridge_seq.sv itself, so the routed sequencer (with mux2, xor2 and nor4
cells, an EN buffer and hold delay cells) was not the netlist that every transistor row simulates.

- Fix: the flow reads build/seq's Yosys netlist through SYNTH_NETLIST_FILES. Timing-driven global
  placement starts by removing every buffer, the netlist's own among them, so it is off, as are
  gate cloning and buffer removal, beside the pin swaps that were already off. The flow still adds
  buffers on EN and the outputs, the clock tree and three hold delay cells, and resized no cell.
- eqy proves the routed netlist (fill, decap and antenna cells deleted) equal to the simulated one,
  with the kit's Liberty functions as cell models: 0 of 122 partitions unproven (logic_equivalence).
  A mutated netlist gave 2 unproven, a broken file no figure.
- Setup slack fell from 8.8 to 2.98 ns, because the EN path through the latch's clear is now timed
  against its 5 ns bound.
- The two set_multicycle_path lines on the gate's enable pin warn in every stage
  (STA-1551, "not a valid endpoint"), which was read as a refusal. They are applied: without them the
  gate's setup check is taken against the rising edge before the latch opens, and the routed setup
  slack read -2500 ns (OpenSTA on the routed netlist: 2499.46 ns with them, -2500.54 without). They
  stay, with a comment that says so.

Ripple over the raw offset's distribution (R25, R40, R44)
---------------------------------------------------------

The ripple row held only on its 20 fixed seeds. At ff_cold the ripple grows about 0.1 mV per uV of
raw offset, and the raw offset sigma was 460 uV (200 seeds pooled, R37), so 100 mV was reached at
about 1.0 mV, 2.2 sigma. The ripple3s bench (below) on that design (e4982fb, extracted first stage,
signoff sim), at a raw offset of 1.38 mV (three times 460 uV), gives 108.9 mV at tt, 87.9 mV at
ss_hot and 135.3 mV at ff_cold.

- Row: ripple_3sigma holds the ripple at three times the raw offset sigma to at most 100 mV at every
  corner. The sigma comes from the record of ``make offset100`` (100 seeds of the offset bench at tt,
  extracted first stage, doc/offset100.rst), which writes it into benches/offset_sigma.sp. The
  ripple3s bench runs with mismatch off, where the circuit is symmetric and its own offset is the
  layout's few uV, and puts a DC current between the folding nodes fx1 and fx2, ahead of the output
  chopper, where CHN moves it to the chopper frequency as it does the pairs' and sinks' offset. Two
  operating-point passes with the choppers held scale the current until the offset referred to the
  input is three sigmas (within 0.1%). The chopped transient then reads the ripple as the chop bench
  does. How only the offset's part is scaled: the clock's own coupling, the ripple with mismatch off,
  is in the run once and unscaled, and only the injected offset is set to three sigmas. A ripple
  scaled from a seed's run would scale the clock's part with it.
- The levers, weighed before building:

  - A bandwidth that follows the clock (a bias whose transconductance a capacitor switched at f_ch
    sets, so that f_cl is a capacitor ratio times f_ch) would remove the 1.54 spread of f_cl that
    rppd and cap_cmim give over the corners, and would let f_cl sit at about 40 kHz everywhere. But
    the bias then needs CLK to start: today it starts with EN, about 1.2 us, and the sequencer's
    release waits for the 2nd CLK edge (5 to 10 us); a switched-capacitor bias would settle only
    after several CLK periods, on a wake-up whose worst corner already used 40.2 us of its 60 us. The
    bias also feeds the CMFB and the cascode lines, so a stopped clock would move every operating
    point, and its switches inject charge at f_ch, the frequency of the ripple the row judges.
    Nor does it change the ripple at a given f_cl and offset: at ff_cold, 100 mV at 1.38 mV needs
    f_cl at most about 47 kHz whatever sets it.
  - A lower raw offset moves the three-sigma point itself and the ripple with it (about linearly),
    keeps the topology, the start-up and the wake-up, and lowers the ripple of every seed at every
    corner. Its costs are area, the folding nodes' capacitance where the sinks grow (which raises
    the cascode term of the residual, below), and noise where a longer pair leaves weak inversion.

  Built: the lower raw offset. The budget of the landed design gave pairs A and B 39% of the
  variance each, the sinks 18% and the top sources 4% (the architecture's raw offset budget).
- Pairs: eight units of 75 um by 2.5 um, as the budget tool chooses at UNIT_L = 2.5 um (budget
  tool's prediction 313 uV), in place of 1 um. Longer units rather than more units keep the number of
  drains on the folding nodes, and so their junction capacitance, and keep the drawn pattern.
- Sinks: twice the area at the same W/L (63.6 um by 28.3 um), so the bias line's ratio and the stack
  margins hold; the bias's sink line (xmnb) follows at the same L and density.
- Top sources: twice the area at the same W/L (33.9 um x 11.3 um) gives a common-mode phase margin
  of 43.3 deg at ff_hot and 44.7 deg at ff_cold, under the 45 deg limit, against 53.7 deg as landed
  (loop bench at the five corners, schematic, the other sizes as landed), so they stay as they were:
  their gate capacitance sits in the common-mode loop.
- Result (make offset100, extracted first stage, 100 seeds at tt, on 27ee7c3 and again on 380c531):
  302.0 uV +- 21.5 uV, so three sigmas are 906 uV. ripple_3sigma: 51.5 mV (ss_hot) to 79.0 mV
  (ff_cold), and on the locked seeds the ripple row's worst fell from 74.7 mV to 54.6 mV;
  crossing_dm 37.2 kHz (ss_hot) to 59.2 kHz (ff_cold), against 42.1 to 67.9 kHz before (clean-clone
  runs of 31f4888, 8cc3662 and 0fab642). Noise at ss_hot rose from 26.8 to 28.9 nV/rtHz (limit 30).
  Both fit a lower pair gm at the same current, as the longer units run closer to moderate
  inversion; the lower bandwidth lowers the ripple further.
- Over 100 seeds (make chop100 on 82dbb13, doc/chop100.rst, extracted first stage): the worst ripple
  is 69.5 mV at ff_cold (seed 79) and 43.7 mV at ss_hot, none over 100 mV, against 2 of 99 over 100
  mV at ff_cold on b2d9bc0; 11 seeds at ff_cold and 1 at ss_hot are over the 40 mV stretch.

Residual offset from the NMOS cascodes (R24)
--------------------------------------------

The worst residual of the locked seeds was 24.9 uV (ss_hot, seed 10), about 18 uV of it from the
NMOS cascodes xcn1 and xcn2: 5.2 uV per mV of their threshold difference, 1.15 uV per mV for the
PMOS cascodes (R24).

- Mechanism: CHN sits between the folding nodes fx1, fx2 and the cascode sources y1, y2. The
  cascodes hold y1 and y2 at vcn minus their own VGS, so a threshold difference dVt between them is
  a voltage difference between y1 and y2, and at every chopper edge each folding node is switched from
  one to the other. Each edge moves C_fx dVt of charge, with a sign that follows the chopper phase,
  so the output chopper turns it into a DC current of about 2 f_ch C_fx dVt, an offset of that over
  the pairs' gm. The term is C_fx times dVt.
- Cascodes inside the chopping would remove the term: CHN and CHP would move to o1 and o2, the
  first stage's high-impedance, Miller-compensated outputs. Their charge injection and clock
  feedthrough would then land on the nodes with the highest impedance in the loop, the term this
  design keeps at the low-impedance cascode sources, and the switches' resistance would enter the
  Miller loop. It is a new topology with new terms of its own to analyse.
- Larger cascodes: dVt falls as one over the square root of the area, so sixteen times the area
  quarters it, at the same W/L, so that VDSsat, the gate line and the stack margins stay (438 mV of
  NMOS cascode margin at ss_hot before). Their gate capacitance sits on vcn and on y1, y2, which the
  cascodes drive at 1/gm, not on the folding nodes. The folding nodes' capacitance still grows with
  the larger sinks, so the net gain is less than four.
- Built: the larger cascodes, NMOS 80 um by 8 um (sixteen times the area), PMOS 80 um by 2 um (four
  times). Result: residual_offset at most 8.55 uV (ss_hot, seed 19) against 24.9 uV before, so
  residual_stretch is met on the locked seeds (clean-clone runs of 31f4888, 8cc3662 and 0fab642).
  Over 100 seeds at ff_cold and ss_hot (make chop100 on 82dbb13) the worst is 9.45 uV (ss_hot, seed
  37), with none over 10 uV; the mean is +2.5 uV at ff_cold and +2.8 uV at ss_hot, close to the +2.68
  uV that the layout gave with mismatch off (R23).

Start-up that never lets go (R34)
---------------------------------

bias_current had only a minimum, so a start-up device held on passed: xmsn's gate tied to VSS leaves
node sx at VDDA, and xmst keeps injecting into vbp, 23.7 uA at tt, 8.6 times nominal.

- Fix: bias_current gets a maximum of 8 uA, about twice the highest healthy corner (1.93 uA at
  ss_cold to 4.19 uA at ff_hot, the same in both of the start-up bench's cases). bias_n holds the
  multiplier's resistor voltage over UT ln(8), which does not depend on R, to at most 4 (2.08 to
  2.22 healthy). startup_release holds sx's final level to at most 200 mV (9.2 to 21.5 mV healthy;
  at 200 mV on its gate xmst passes 0.94 nA at ff and 125 C, a thousandth of the floor there).
- The fault startup_held (that gate tied to VSS, tests/faults/startup_held.patch) gave 19.3 to 29.6
  uA, n of 12.6 to 26.0 and sx at VDDA at the five corners (signoff sim of the start-up bench on a
  patched copy). It is planted once, aimed at bias_current (CI time on a slower machine, below).

Headroom at full swing (R36)
----------------------------

``make margins`` judged the first stage's stacks with the bridge balanced only. It now also puts
2.4 V and 2.6 V of differential output either way (bridge at 24 and 26 mV), judges every stack's
worse device at each, and lists every stack under 100 mV.

- The sink replica in the bias runs at half the sinks' density, which lowers vcn: the NMOS cascodes
  keep 253.4 mV at ss_hot and 2.6 V, taken from the sinks, which keep at least 393.3 mV (ff_hot).
- The PMOS cascode gate's diode xmrp sets vcp, which divides the room between the PMOS cascodes and
  the top sources: 1.35 um left the top sources 96.9 mV at ss_cold, 1.28 um left the cascodes 95.3 mV
  at ss_hot and 2.6 V, and 1.31 um leaves 102.6 mV and 103.9 mV. Every stack now has at least 100 mV
  at every corner and swing (doc/stack_margins.rst, make margins on f68295d). Both keep only about
  3 mV over 100 mV; a redesign that wants more would lower the top sources' VDSsat (243 mV at
  ss_cold).
- The second stage is outside the target. With its common source and sink added to a copy of the
  margins bench, at 2.4 V differential (0.3 V from each rail a side at 3.0 V) both leave saturation
  at ss_hot (-193 and -161 mV) and nearly at ss_cold (+23 and +1.5 mV), while the loop still puts
  the output within 0.05% of 2400 mV. At the architecture's swing of 0.9 to 2.1 V a side they keep at
  least 439 mV. This stands on the pending list as second_stage_swing.

Stretch rows: what sets them, and three attempts each
-----------------------------------------------------

ripple_stretch holds the ripple of the locked seeds to 40 mV and residual_stretch their residual
offset to 10 uV, at every corner. They gate nothing.

- What sets the ripple: the chopped offset current of the first stage integrates on the Miller
  capacitors for half a chopper period, so the output triangle is about pi times 100 times f_cl / f_ch
  times the raw offset: 93 mV a mV at ff_cold (f_cl 59 kHz), close to the 0.1 mV a uV measured there
  on b2d9bc0. 40 mV on the worst locked seed needs f_cl or that seed's raw offset lowered by the ratio
  of 40 mV to its ripple. f_cl cannot fall much: crossing_dm is 37.2 kHz at ss_hot against its 30 kHz
  floor, and the passives spread it by about 1.6 over the corners. The raw offset falls as one over
  the square root of the pairs' and sinks' area.
- What sets the residual: the cascodes' term above (C_fx times their threshold difference), the
  layout's unequal clock coupling (a few uV of one sign with mismatch off, R23), and the clock's duty
  error (0.2% of the raw offset for each 0.1% of it: at the bench's 0.2%, 1.2 uV at one sigma of
  raw offset and 3.6 uV at three).
- Ripple, attempt 1, the change as landed (pair units of 2.5 um, sinks of twice the area): 54.6 mV
  at ff_hot, seed 17 (clean-clone runs of 31f4888, 8cc3662 and 0fab642, extracted first stage), 8 of
  100 values over 40 mV. Fell short: the raw offset fell by about a third, and the worst seed still
  carries 1.37 times the stretch.
- Ripple, attempt 2, attempt 1 with the Miller capacitors at 66.5 um square (1.23 times the area):
  45.2 mV at ff_hot, seed 17, 3 values over 40 mV, with crossing_dm down to 30.35 kHz at ss_hot
  (signoff sim of chop and loop at the five corners, extracted first stage, not committed). Fell
  short, and leaves the crossing 0.35 kHz above its floor, so it was not kept.
- Ripple, attempt 3, attempt 1 with pairs of 16 units (twice the area): 47.9 mV at ff_hot, seed 4,
  5 values over 40 mV; raw offset sigma 203 to 224 uV over the 30 seeds against 253 to 263 uV for
  attempt 1 on the same view; crossing_dm 41.0 to 66.1 kHz against 37.3 to 59.3 kHz; noise 27.2
  nV/rtHz at ss_hot (signoff sim --schematic at the five corners, not committed, because the drawn
  pattern has eight units; attempt 1 on the schematic gives 37.9 mV at ff_hot, seed 9). Fell short:
  the wider pairs raise gm and with it f_cl by about 1.1 times, which eats part of the lower offset,
  and the added units give every seed new draws. On the schematic attempt 1 itself meets the row,
  which shows how much the 20 seeds' draws, not the design alone, decide it.
- Residual, attempt 1, NMOS cascodes of four times the old area (40 um x 4 um) with the rest as
  landed: 12.5 uV at ss_hot, seed 3, 5 of 100 values over 10 uV (signoff sim of chop at the five
  corners, extracted first stage redrawn with those cascodes, not committed). Fell short: a
  quarter of the threshold difference's variance is not enough beside the larger folding nodes.
- Residual, attempt 2, NMOS cascodes of sixteen times the area, as landed: 8.55 uV at ss_hot, seed
  19, none over 10 uV (clean-clone runs of 31f4888, 8cc3662 and 0fab642). Met.
- Residual, attempt 3, attempt 2 with the Miller capacitors at 1.23 times the area (ripple attempt
  2's run): 8.47 uV at ss_hot, seed 19. Met as well, but the capacitors barely move the residual,
  which fits a residual made at the chopper edges rather than by the loop's bandwidth.
- Best figures: ripple_stretch 45.2 mV (attempt 2, not landed; 54.6 mV as landed), residual_stretch
  8.47 uV (attempt 3, not landed; 8.55 uV as landed).

Chop bench stall on one seed at ff_cold
---------------------------------------

Of 100 seeds of the chop bench at ff_cold on b2d9bc0, seed 90 stopped with 'timestep too small' at
50.0019 us on node en_d. Rerun alone on b2d9bc0 (seed 90, ff_cold, extracted first stage), it stops
there again, after 29.7 CPU-seconds.

- Cause: the deck had breakpoints only at the ends of each 5 ns clock edge, and with trtol=50 the
  step grows quickly inside an edge: on seed 1 of the same run the largest gap between time points
  inside an edge was 1.0 ns. The collapse came inside the edge at 50 us, where the level shifters
  flip, on a node of the enable level shifter's input (en_d). Why this seed's draws in particular
  made the step collapse was not traced further.
- Fix (benches/chop.sp): four sources that drive nothing cut every clock edge into quarters, so
  ngspice restarts its step small at a breakpoint every 1.25 ns inside each edge (largest gap inside
  an edge 0.75 ns on seed 90). The same deck on b2d9bc0, seed 90, then ran to the end (31.5
  CPU-seconds): 4.41 uV of residual and 66.6 mV of ripple. The ripple3s bench, which has the same
  clock, has the same sources. The seed was not changed and no tolerance was loosened.

CI time on a slower machine
---------------------------

The clean-clone run of ``.ci/run`` at 31f4888 (this change's circuits, ripple_3sigma and its bench,
the start-up rows and two start-up faults) ended SIGNOFF PASS on both configurations but took 33 min
22 s and 194.4 CPU-minutes, where af98f3e had taken 82.1 on the machine of an earlier session. The
new rows and faults are a small part of it: summed over the run folders, ripple3s took 4.2 minutes
and startup 4.0, against chop 53.2, wake 32.0, model 24.1, gain_match 13.9 and supply 11.6.

- Cause: the machine. The same benches on e4982fb and on this change, side by side on this
  machine, took about the same CPU time: wake at tt 263 and 271 CPU-seconds, chop at ff_cold 25.7
  and 27.0 a run, gain_match at tt 16.9 and 16.8 for two seeds, offset at tt 12.5 and 11.6 for two
  seeds. So the design change is not the cause. A chop run of e4982fb took 17.7 CPU-seconds alone,
  and of this change 22 with four at a time and 28 with six or eight (ff_cold, signoff sim, 2 to 8
  seeds): with more than four simulations at a time each one runs slower, and its CPU time grows
  with it.
- Fix, first part: ``make test`` runs at most four simulations at a time (JOBS in the Makefile),
  which costs about 1.26 times the wall time on 8 cores, and the start-up fault is planted once,
  aimed at bias_current, which it fails at every corner (a second entry, on startup_release, had
  rerun the start-up bench at five corners). The clean-clone run of 8cc3662 took 45 min 22 s and
  156.5 CPU-minutes, every figure equal to 31f4888's: still over 150.
- Fix, second part, fewer time points where the figures allow it. The start-up bench and the model
  bench's start-up deck stepped at most 10 ns through 30 us (16 us) in which little moves; with up to
  100 ns they take a fifth of the time points (3335 and 3511 against 635 to 845 a case), with the
  same final currents, n and sx, and start-up times within 12 ns at the five corners, and the model
  bench's figures at tt and ss_cold unchanged in every printed digit. The gain and supply benches
  take trtol=50, which the chop bench already had: half and 0.57 times the time points, gains within
  0.004 and currents within 0.1 uA (enabled) and 0.001 uA (disabled) at the five corners (signoff
  sim, extracted first stage, against the run of 8cc3662).
- Tried and not kept: trtol=50 in the wake circuit, which the wake and model benches share, stopped
  the wake bench at ss_cold with 'timestep too small' on node en at 5.0 us, the EN edge.
- Result: the clean-clone run of 0fab642 ended SIGNOFF PASS on both configurations in 37 min 42 s
  and 126.0 CPU-minutes (127.7 from /proc/stat), with every figure as in 8cc3662's run but for those
  three benches' own (start-up times within 12 ns, dc_gain within 0.004, supply currents within
  0.1 uA). Summed over its run folders: chop 34.8 minutes, wake 23.2, model 17.2, gain_match 8.0,
  supply 6.0, offset 5.5, runt 4.8, gain 2.5, ripple3s 2.0; the faults' runs 13.1.

Raw offset statements (R37)
---------------------------

The README said that the raw offset sigma rose from 354 uV on the schematic to 460 uV with the
extracted first stage, and looked for a term of the layout behind it. 100 seeds of each view gave 495
uV extracted and 425 uV on the schematic, not significantly different (R37): the 30 fixed seeds had
drawn other numbers in the two netlists, because Magic orders the devices differently, the eight
dummies draw numbers of their own, and as and ad select another branch of the kit's mismatch model.
A seed is not the same part in two netlists.

- Fix: a sigma is quoted only from a recorded run of 100 seeds or more (``make offset100``,
  doc/offset100.rst, which names its commit), and views are compared only by such runs, never seed by
  seed. The README now says so; these notes held no such statement.

First stage redrawn (R23, R26 to R29, R38, R46)
-----------------------------------------------

The first stage is drawn by layout/tafbridge_fs.py from the parts in layout/parts.py (PCell
devices with terminals from their own pin shapes, tie strips, closed rings, unit rows with end
dummies, shields, the boundary and the nofill marking), which the divider's script uses too. Its
nets, groups, ports and arrays are the script's own data.

- Symmetry: one half is drawn and then placed again turned by 180 degrees, with every net of side 1
  (inp, tapn, ga1, gb1, fx1, y1, z1, t1, o1) taking its partner's place. A mirror axis was weighed
  first and not used: a chopper quad's cross-coupled switches (inp to ga1 on phb, inp to ga2 on ph)
  have no mirror image within the circuit, while the turned half maps each switch onto its partner
  with the same phase. Every mirror pair of nets then sees exactly the same wiring, and the
  partition's second pattern row is the first one turned. Result (signoff run of
  tafbridge_fs.toml on f202598, extracted): the largest mirror-pair difference is 0.0000 fF, and
  the chop bench with mismatch off gives -9.1e-9 uV at tt and -1.2e-8 uV at ff_cold (signoff sim,
  extracted first stage), against +2.68 uV as first drawn.
- Gates left floating in Magic's extraction: the first LVS of the redraw found 132 nets against 30
  and every gate unconnected, while KLayout's own connectivity joined them. Cause: the kit's Magic
  technology reads Activ:nofill (1/23) and GatPoly:nofill (5/23) as obstruction types in the plane
  of diffusion and poly, and painting them erases the diffusion and poly under them. Fix: on those
  two layers the marking leaves out the drawn diffusion, poly and contacts, where no fill could go
  anyway. The metal markings are kept whole (Magic paints metal over its obstructions).
- GFil.i: one GatPoly:nofill shape over the whole 629 um block exceeded the rule's 400 um. Fix: the
  marking is drawn as three pieces 0.1 um apart, split in the channels below the PMOS rows.
- V1.b: the doubled Via1 landings sat 0.21 um apart. Fix: 0.42 um pitch. NW.e1: the n-well rings'
  N+ in thick oxide needs 0.62 um of well, which the well's top margin (0.35 um, above the gate
  pads) did not give. Fix: 0.7 um on every side of a ringed well.
- Parallel layout builds failed at random with a missing /tmp/via_stack_code_pre.py: the kit's
  PCell library writes that file into the temporary folder, imports it and deletes it on every load.
  Fix: each KLayout run of the Makefile gets its own TMPDIR.
- The planted fault pair_unit_crossed first wired one unit of pair A to the other device, gate and
  drain, and LVS passed: the turned half moves a unit the other way, so each device still had eight
  units. It now crosses the gate alone, which adds a device in each half that the schematic lacks;
  the unit moved whole is caught by the pattern row instead.
- Rings and quiet ground: each pair well and each chopper group has a closed P+ ring, and each PMOS
  chopper group an n-well ring inside its well. The rings and the shields between routing groups
  go to their own ground (vss_ring in the script), which meets vss in one bar at the vss pin, so a
  second ground tapping the substrate is never shorted to VSS in the extraction.
- Tails: four units of 11.25 um x 4.5 um a side (xta_1 to xta_4, xtb_1 to xtb_4), drawn ABBA with
  dummies, as separate instances, because the kit's mismatch has no spatial term and only separate
  instances change the simulated spread.
- Removed (R46): the rows latchup_tie_distance and wide_line_space, their code and their tests.
  LU.b, M1.e, M2.e and TM2.b are run by signoff's own DRC on the cell.
- Records rerun, because the redraw gives every seed new draws (R44): make offset100 on 5b34239
  gives 298.8 uV +- 21.2 uV (302.0 before), and make chop100 on 3b0398d puts no seed over the
  ripple or residual limit at ff_cold or ss_hot, the worst ripple 67.7 mV (ff_cold, seed 86) and
  the worst residual 5.26 uV (ss_hot, seed 86), both with the drawn divider. Before the divider was
  drawn, the locked ripple row at ff_cold on its 20 seeds gave at most 43.0 mV on the redrawn stage
  (signoff sim on f202598).

Fill (R27)
----------

The kit's filler fills only inside a seal ring, so it draws nothing in a block. We weighed fill
drawn by the block's script, mirrored about the pairs' axes and extracted in place, against the
kit's nofill marking with the chip's fill kept out.

- Chosen: nofill over the whole first stage, on Activ, GatPoly, Metal1 to Metal5, TopMetal1 and
  TopMetal2. The pairs, the choppers and their routing take up almost all of the block, and every
  fill tile would extract as a floating net beside the clock and pair wiring, in the netlist of
  every row that simulates the stage. Because no fill is drawn, the simulation cost of fill nets was
  not measured.
- The block's own densities (make layout on f202598): Activ 15.3%, GatPoly 11.8%, Metal1 2.3%,
  Metal2 2.8%, Metal3 6.2%, Metal4 13.6%, none above Metal4. They are under the kit's chip-level
  minimums, so the chip's fill around the block must make them up; the README's notes for chip
  integration say so. signoff's density check is not asked for (no density = true), because the
  block is not filled.

Divider drawn and judged (R41)
------------------------------

The divider had no layout and was judged only on its schematic, so no check saw its drawn ratio.
Its ratio also spread 0.291% sigma over 100 seeds at tt (schematic), 8 of 100 outside 0.5%, the
largest term of the gain error: each middle resistor was a single unit, against 99 in each chain.

- Fix, ratio: each middle resistor is 4 groups in series of 4 units in parallel, the same 520 Ohm
  from 16 units. The ratio's sigma fell to 0.074% on the schematic and 0.0744% extracted (100 seeds
  at tt, div_ratio bench, project row div_ratio_sigma at most 0.15%).
- Fix, layout: layout/tafbridge_div.py draws 7 rows of 35 rppd positions from the pattern in
  cells/tafbridge_div.py, which writes the netlist too. The chains' rows sit 2, 1 and -3 rows from
  the centre (P) and 3, -1 and -2 (N), so both chains share the middle units' centroid, and every
  row ends in a dummy with both heads on VSS, inside a P+ ring. The script stops if the centroids
  differ.
- Its own configuration, signoff/tafbridge_div.toml (kind analog), runs DRC, LVS, extraction, the
  locked gain row on the drawn divider at tt, ss_hot and ff_cold, the ratio row and the pattern row,
  which reads each unit's chain from the GDS by what its heads join between the port labels.
- The main configuration simulates the divider as extracted (capacitance only); the 20 fF loads on
  the nets between blocks stay until that wiring is drawn.
- Met on the way: the first LVS found no rppd in the layout, because Magic's obstruction for
  Activ:nofill also erased the resistor bodies, which the kit's rppd draws on PolyRes (128/0) alone.
  Fix: the marking leaves out PolyRes as well (layout/parts.py).

Supply bench stall at ff_cold after the redraw
----------------------------------------------

The first clean-clone run with the redrawn first stage and the drawn divider (99ceb79) stopped the
supply bench at ff_cold with 'timestep too small' on node en at 10.0 us, the CLK edge that releases
the sequencer, so idd_off had no value there. Every other row of the run was met. The bench had
taken trtol=50 for its CPU time (CI time on a slower machine), as the wake circuit had once done
before it stalled at its EN edge in the same way.

- Fix: the supply bench goes back to the default trtol. signoff sim of the bench at ff_cold on the
  same netlists then gives idd_off 0.0248 uA and 206.3 uA enabled, in 85 CPU-seconds.
