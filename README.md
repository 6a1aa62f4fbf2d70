tafbridge
=========

tafbridge is a chopper-stabilized, fully differential bridge amplifier for IHP SG13G2. It amplifies a
resistive bridge by 100 into 10 pF a side. A sensor chip powers it only while it measures, so it goes
from enable to a settled output in under 60 us, with no trim and no ripple-reduction loop. Large input
pairs, partitioned into units and placed common-centroid, keep the raw offset small, and a small raw
offset keeps the chopper ripple low enough for a closed loop fast enough to settle in time.

The amplifier runs from 3.0 to 3.6 V, and its sequencer from the chip's 1.2 V core, over -40 to
125 C. Every analog block is a hand-written transistor netlist in cells/, and the sequencer is
synthesizable SystemVerilog that Yosys maps onto the kit's standard cells.

## Block diagram

```
                                                          VDDD
 EN ----+-------------------------------------------> [SEQ] sync, count, clock gate ----> READY
        |                                               |  hold          |  chop
 CLK ---)-------------------------------------------> [SEQ]             |
        v                                               v                v
      [LS] en                                         [LS] hold        [LS] chop
        |                                               |                |
      [BIAS] beta multiplier, start-up --> FS, SS, CMFB |                |
                                                        |                v
 INP, INN --> CH1 --> pair A --+                        |   CHN, CHP at the cascode sources
                               +--> folded cascode [FS] -+--> [SS] --+--> OUTP
 tapp, tapn --> CH2 --> pair B +                         +--> [SS] --+--> OUTN
    ^                                                                |
    +----------- [DIV] 99 : 2 : 99 unit resistors, OUTP to OUTN <----+
                   midpoint --> [CMFB] against VDDA/2 --> top sources of FS
 [HOLD] shorts OUTP to OUTN, and the first-stage outputs, until hold is released
```

The bridge drives pair A through CH1 and the divider taps drive pair B through CH2. The two pairs'
currents meet at the folding nodes, where CHN and CHP demodulate the signal and move the offset of the
pairs, the sinks and the top sources up to the chopper frequency. In steady state gm_B times the tap
voltage equals gm_A times the input, so the gain is gm_A / gm_B times 100. The tails of both pairs come
from one mirror and are large (four units of 11.25 um x 4.5 um each, drawn common-centroid), because
chopping does not average their ratio. Each middle resistor of the divider is 4 x 4 units in
series-parallel, which keeps its value and divides its share of the ratio's spread by four.
Each pair device is eight units of 75 um x 2.5 um, and the sinks and cascodes are large too, because
the raw offset sets the chopper ripple and the cascodes' mismatch sets the residual offset (design
notes: ripple over the raw offset's distribution, residual offset from the NMOS cascodes).

The chopped offset appears at the output as a triangle at 200 kHz, which an average over whole chopper
periods removes. The closed-loop bandwidth (about 47 kHz at the typical corner, 37 to 59 kHz over the
corners) is chosen so that the output settles in time while this triangle stays under the ripple
limit at three times the raw offset's sigma.

## Ports

The IP is the subcircuit `tafbridge` in cells/tafbridge.spice:

```
.subckt tafbridge inp inn outp outn en clk ready vdda vddd vss
```

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VSS | supply | 0 V | ground |
| INP, INN | input | common mode near VDDA/2 | bridge outputs, 1 kOhm arms |
| EN | input | VDDD logic | high to power up and measure, low to switch everything off |
| CLK | input | VDDD logic, 200 kHz, duty cycle 50% within 0.2% | chopper and sequencer clock |
| OUTP, OUTN | output | common mode VDDA/2, up to 2.4 V differential | gain 100, 10 pF to VSS on each side |
| READY | output | VDDD logic | high once the period-averaged output has settled |

The CLK duty cycle becomes the choppers' own, and each 0.1% of duty error leaves 0.2% of the raw offset
as residual offset, so the clock must be held to 50% within 0.2%.

## Operation

| Event | Time |
|---|---|
| EN rises | bias, CMFB and VCM enabled at once through their level shifter |
| 2nd rising CLK edge after EN | sequencer released (5 to 10 us after EN) |
| 3rd rising CLK edge | choppers start, on whole CLK pulses only |
| 4th rising CLK edge | hold released |
| 11th rising CLK edge | READY rises |
| EN falls | everything off at once, hold closed, READY low; the outputs float |

EN resets the sequencer asynchronously. Only the hold, the chopper clock gate and READY wait for its
two-flop synchronizer, so the bias starts without waiting for CLK. The sequencer counts the cycles
after its release in Gray code, so hold and READY decode from one changing bit without glitches, and
while EN is low it holds its internal clock high, so a disabled IP only leaks. In an RTL simulation
EN must fall from unknown or high to low to clear the sequencer, as it does when the chip's core
comes up.

The chopper clock is CLK itself gated by a latch that is transparent while CLK is low, so the
choppers see only whole CLK pulses. EN falling while CLK is high cuts the pulse short. EN falling
while CLK is low makes no pulse, unless it falls less than the latch's clear time (at most 5 ns,
which the flow holds) before CLK rises, when at most that much of the next pulse passes.

A count outside the Gray sequence, which only an upset can make, starts the count again on the next
rising CLK edge: the hold closes, opens two cycles later and READY rises nine cycles after the
restart.

Two rules follow from this, and the user of the IP must keep both:

- EN must be low while VDDD comes up. EN is the sequencer's only reset, so a sequencer powered up
  with EN high starts from an unknown state.
- CLK must run while EN is high. Nothing watches the clock, so if CLK stops the choppers freeze in one
  phase and the output carries 100 times the raw offset (about 30 mV at one sigma, from the raw offset
  sigma of 298.8 uV in the 100-seed record, doc/offset100.rst) while READY stays high.

## Notes for chip integration

The first stage (tafbridge_fs, 191.5 um x 629.3 um) is drawn without fill and carries the kit's
nofill marking over its whole area on Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2
(datatype 23 of each layer, in three pieces split below the PMOS rows). The chip's fill must be
kept out of it, because fill shapes among the pairs, choppers and their wiring would couple to one
net of a pair and not the other. Its own densities are under the kit's minimums (Activ 15.3%,
GatPoly 11.8%, Metal1 2.3%, Metal2 2.8%, Metal3 6.2%, Metal4 13.6%), so the fill around the block
must make them up. On Activ and GatPoly the marking leaves out the block's own diffusion and poly,
which Magic would otherwise erase on reading the GDS. Every pin is on Metal4 on the block's top edge.

## Results

The figures come from one run of `.ci/run` on a clean clone of commit ee79c1b on 2026-12-26, which
ran `make` and `make test` and ended SIGNOFF PASS on all three configurations (33 min 21 s, 112.7
CPU-minutes). A last clean-clone run, of f40ca1b (these documents and the datasheet's view labels
on top of ee79c1b), gave every figure equal in 28 min 4 s and 93.2 CPU-minutes. The run before,
of 99ceb79, stopped the supply bench at ff_cold, and its other figures were the same but for
supply_current at tt (228.603 against 228.601 uA) (design notes, supply bench stall at ff_cold after
the redraw). In signoff/tafbridge.toml every transistor
row simulates the first stage and the divider as extracted from their GDS (capacitance only), with
the other blocks on their schematics and 20 fF on each net between blocks; that view is named
"extracted first stage" below. The corners are tt, and ss and ff at -40 C and 125 C with the
supplies at their matching ends. Rows with samples use fixed mismatch seeds, and for them the tt
column gives the worst seed at tt, named in brackets. The datasheet (doc/datasheet.md) carries
every row with its minimum, typical and maximum, written from the same run by `make datasheet`.

| Row | Limit | tt | Worst over the corners run | Where | View |
|---|---|---|---|---|---|
| offset_raw_sigma | at most 800 uV | 264.5 uV (sigma of 30 seeds) | 265.1 uV | ss_hot, 30 seeds | extracted first stage |
| residual_offset | -30 to 30 uV | 4.03 uV (seed 7 of 20) | 4.62 uV | ss_hot, seed 7 of 20 | extracted first stage |
| ripple | at most 100 mV | 35.7 mV (seed 2 of 20) | 43.0 mV | ff_cold, seed 2 of 20 | extracted first stage |
| wakeup | at most 60 us | 38.3 us | 42.3 us | ss_hot | extracted first stage |
| noise (estimate from .noise, choppers static) | at most 30 nV/rtHz | 22.8 nV/rtHz | 28.9 nV/rtHz | ss_hot | extracted first stage |
| dc_gain | 98.5 to 101.5 | 100.15 | 100.23 | ss_hot | extracted first stage |
| supply_current | at most 600 uA, at tt | 228.6 uA | (tt only) | tt | extracted first stage |
| function_tt | 98.5 to 101.5 | 100.16 | (tt only) | tt | extracted first stage |
| function | 98.5 to 101.5 | 100.16 | 100.22 | ss_hot | extracted first stage |
| stability_dm | at least 60 deg | 88.8 deg | 88.6 deg | ff_cold | extracted first stage |
| stability_cm | at least 45 deg | 58.1 deg | 53.5 deg | ff_hot | extracted first stage |
| bias_startup | at most 10 us | 1.14 us | 1.36 us | ss_hot | extracted first stage |
| model_agreement | at most 10% | 0.69% | 1.10% | ss_cold | model against the extracted first stage |
| logic_bench | 0 failures | 0 | (no corners) | Icarus | sequencer RTL and model |
| logic_reset | 0 unknown outputs | 0 | (no corners) | Icarus | sequencer RTL |
| logic_setup_slack | at least 0 ns | 2.98 ns | (slow and fast, 5% derate) | OpenROAD | routed sequencer |
| logic_hold_slack | at least 0 ns | 0.135 ns | (slow and fast, 5% derate) | OpenROAD | routed sequencer |
| logic_route | 0 violations | 0 | - | OpenROAD | routed sequencer |
| ripple_stretch (stretch) | at most 40 mV | 35.7 mV (seed 2 of 20), met | 43.0 mV, missed | ff_cold, seed 2 | extracted first stage |
| residual_stretch (stretch) | -10 to 10 uV | 4.03 uV (seed 7 of 20), met | 4.62 uV, met | ss_hot, seed 7 | extracted first stage |
| ripple_3sigma (project row) | at most 100 mV | 63.3 mV | 78.8 mV | ff_cold | extracted first stage, mismatch off, 896 uV of offset inside the chopping |
| residual_symmetric (project row) | -0.5 to 0.5 uV | -0.0006 uV | -0.0008 uV | ff_cold | extracted first stage, mismatch off |
| gain_mismatch (project row) | 98.5 to 101.5 | 100.49 (seed 21 of 30) | 100.61 | ss_cold, seed 19 of 30; run at tt, ss_cold, ff_cold | extracted first stage |
| crossing_dm (project row) | 30 to 100 kHz | 47.0 kHz | 37.4 and 59.6 kHz | ss_hot and ff_cold | extracted first stage |
| bias_current (project row) | 0.95 to 8 uA | 2.76 uA | 1.93 and 4.19 uA | ss_cold and ff_hot | extracted first stage |
| bias_n (project row) | at most 4 | 2.11 | 2.22 | ff_hot | extracted first stage |
| startup_release (project row) | at most 200 mV | 14.7 mV | 21.5 mV | ff_cold | extracted first stage |
| cm_error (project row) | at most 100 mV | 51.1 mV (seed 10 of 30) | 57.1 mV | ff_hot, seed 10 of 30 | extracted first stage |
| idd_off (project row, architecture's budget) | at most 1 uA | 0.015 uA | 0.876 uA | ff_hot | extracted first stage |
| logic_equivalence (project row) | 0 unproven | 0 of 122 partitions | (no corners) | eqy | routed against simulated sequencer |
| chop_runt (project row) | at most 108 mV | (run at ss_hot and ff_cold) | 0.0069 mV | ss_hot | routed sequencer on transistors |
| model_tau (project row) | at most 5% | 1.48% | 2.30% | ss_cold | model against the extracted first stage |
| model_ready_gain (project row) | 98.5 to 101.5 | 100.63 (seed 2 of 2) | 100.63 | tt, seed 2 of 2 | extracted first stage with mismatch and sequencer |
| model_ripple (project row) | at most 10% | 2.16% (seed 1 of 2) | 2.16% | tt, seed 1 of 2 | model against the extracted first stage with mismatch |

The ripple rows judge 20 fixed seeds; ripple_3sigma judges the ripple at three times the raw offset
sigma of a 100-seed record, so that it holds over the distribution and not only on those seeds. Its
bench (benches/ripple3s.sp) runs with mismatch off, so the clock's own coupling enters once and
unscaled, and injects a current between the folding nodes, inside the chopping, sized by two
operating points to give 896 uV at the input, three times the 298.8 uV of doc/offset100.rst. Over
100 seeds at ff_cold and ss_hot (doc/chop100.rst, `make chop100` on 3b0398d, extracted first stage
and divider) the worst ripple is 67.7 mV (ff_cold, seed 86) and the worst residual offset 5.26 uV
(ss_hot, seed 86), every run converged, and no seed exceeds either row's limit; 10 seeds at ff_cold
and 1 at ss_hot exceed the 40 mV of the ripple's stretch row, and none the 10 uV of the residual's.

The model view is the real-number model (rtl/tafbridge_model.sv) with its parameters taken at each
corner from block runs on the transistors, compared with a separate transistor wake-up on three
figures: the settling time from EN (model_agreement), the time constant fitted to the period-averaged
output after the hold's release (model_tau), and, on two mismatch seeds at tt, the chopper ripple
(model_ripple), whose transistor run also gives the whole circuit's READY gain with mismatch. Its
long records, linearity over the input range and the output spectrum, are in doc/model_records.rst
(`make model-records`, run on the model bench's tt parameters of an earlier run, before the present
first stage).

The routed sequencer is the Yosys netlist that every transistor row simulates, placed and routed by
the kit's OpenROAD flow, and eqy proves the two equal. chop_runt runs the routed netlist on the
kit's stdcell transistors with EN falling while CLK is low.

signoff/tafbridge_fs.toml judges the drawn first stage alone: DRC (the kit's KLayout deck) and LVS
(Magic and Netgen, 74 devices) are clean, the locked row offset_raw_sigma_drawn is met at tt on 30
seeds (264.8 uV), and four project rows measured by layout/measure.py are met. The two devices of
each pair have their gate centroids 0 um apart, the pair arrays read from the GDS have no position
that differs from budget/partition.json and a dummy at both ends of every row, every pair well and
chopper group is enclosed by a closed P+ ring (12 looked at), and the wiring capacitances of every
mirror pair of nets in the extraction differ by 0.0000 fF, because the block is one half and its
image turned by 180 degrees. With mismatch off the residual offset is under 0.001 uV at every corner
(residual_symmetric), against +2.68 uV as first drawn.

signoff/tafbridge_div.toml judges the drawn divider alone: DRC and LVS (Magic and Netgen) are clean,
the locked row dc_gain_div_drawn gives 100.17 (tt), 100.26 (ss_hot) and 100.14 (ff_cold) with the
divider extracted and the other blocks on their schematics, the ratio's sigma over 100 seeds at tt
is 0.0744% (div_ratio_sigma, at most 0.15%; 0.291% with middle resistors of one unit), and every
unit of the array joins the chain that the pattern gives it (div_pattern).

The twelve planted faults are caught:

| Fault | Caught by |
|---|---|
| the gate of a unit of pair A wired to the other device's gate | LVS |
| the end dummy left out of pair A's rows | pair_pattern |
| the pair rows drawn AAAABBBB and BBBBAAAA | pair_pattern |
| the Miller capacitor at a tenth of its area (two entries) | crossing_dm and stability_cm, at all five corners |
| the start-up device's gate tied to VSS | bias_startup |
| the start-up node's pull-down off, so the start-up device never lets go | bias_current, 19.3 to 29.6 uA at all five corners |
| READY decoded one cycle early | logic_bench |
| the clock gate's latch transparent while CLK is high | logic_bench |
| the clock gate fed from hold_b, so chop starts on the 5th edge | logic_bench |
| the clock gate on the held clock, as before (EN-fall runt) | chop_runt, with the routed netlist rebuilt |
| chop cut between the sequencer and its level shifter | model_ripple |

The raw offset sigma is quoted only from records of 100 seeds or more. `make offset100`
(doc/offset100.rst, on 5b34239, extracted first stage and divider, tt) gives 298.8 +- 21.2 uV; the
30 fixed seeds of offset_raw_sigma give 259 to 265 uV at the five corners. Before the present first
stage, 100 seeds gave 495 uV extracted and 425 uV on the schematic, not significantly different, 460
uV pooled: an earlier README said that the offset rose with extraction, which compared the two views
seed by seed while the draws had moved (Magic's device order, the dummies' draws, and the as and ad
values that select the kit's mismatch branch), so it was wrong.

The stretch rows gate nothing. residual_stretch is met on the locked seeds (4.62 uV at worst), and
ripple_stretch is not (43.0 mV at worst, ff_cold). The design notes record three attempts at each. The best
ripple was 45.2 mV (Miller capacitors 1.23 times larger, not kept, because crossing_dm fell to 30.35
kHz at ss_hot); pairs of 16 units on the schematic gave 47.9 mV. The best residual was 8.47 uV (the
same larger capacitors), against 8.55 uV as landed and 12.5 uV with NMOS cascodes of four rather than
sixteen times the old area.

Outside CI, `make margins` (doc/stack_margins.rst, run on f68295d) found every stack of the
first stage with at least 100 mV at every corner, balanced and at 2.4 V and 2.6 V differential
output. The second stage is outside that target and leaves saturation at 2.4 V differential at
ss_hot; it stands on the pending list (second_stage_swing). `make crossings` (doc/crossings.rst)
and `make montecarlo` (doc/budget_monte_carlo.rst) ran on earlier commits, before the present first
stage.

![The drawn first stage: the pair rows about the centre, the PMOS rows and then the NMOS rows outwards in each half, Metal4 spines at both sides, and the pins on the top edge](doc/tafbridge_fs.png)

![The drawn divider: seven rows of rppd units, the middle resistors in the centre row, dummies at every row end, a P+ ring](doc/tafbridge_div.png)

![Wake-up at tt: differential output and READY for EN just before a CLK edge (outputs starting at VDDA) and just after (outputs starting at VSS)](doc/wake_tt.png)

doc/wake_tt.png is written by tools/plot_wake.py from the wake bench's records at tt of the same run,
with the first stage and the divider extracted (`make` writes the same plot into build/).

## Commands

```
make              # builds the sequencer, runs the wake-up at the typical corner, plots it into build/
make test         # unit tests, then signoff run on signoff/tafbridge_fs.toml, tafbridge_div.toml and tafbridge.toml, at most JOBS (4) simulations at a time
make layout       # draws the first stage and the divider into build/gds/
make layout-png   # writes doc/tafbridge_fs.png, its pin views and doc/tafbridge_div.png from those GDS
make margins      # stack margins of the first stage on the schematic at the five corners, balanced and at full swing, into doc/
make offset100    # the offset bench on 100 seeds at tt, into doc/ and the ripple row's sigma (benches/offset_sigma.sp)
make chop100      # the chop bench on 100 seeds at ff_cold and ss_hot, residual and ripple statistics into doc/
make crossings    # each block's shortest bench at the crossings of the specified ranges, into doc/
make montecarlo   # the budget tool's area law against 400 seeds of pair Monte Carlo, into doc/
make datasheet    # doc/datasheet.md and its plots from the runs that make test left in build/signoff
make routed       # places and routes the sequencer's netlist in build/seq_flow, and writes it as SPICE
bash flow/seq_flow.sh      # the flow alone, as the seq_flow bench runs it, on the netlist of make seq
bash benches/seq_tb.sh     # the sequencer's self-checking testbench and reset test in Icarus
```

`make margins`, `make offset100`, `make chop100`, `make crossings` and `make montecarlo` run outside
CI for their CPU time, and each writes its results into doc/ with the commit of the run that made
them, misses too. A change that moves the raw offset must rerun `make offset100`, whose sigma the
ripple_3sigma row reads. Every target installs the Python packages of requirements.txt. The
project needs ngspice, Yosys, Icarus Verilog, KLayout, Magic, Netgen, OpenROAD-flow-scripts under
`FLOW_HOME` (default /opt/orfs/flow), the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk) and the `signoff` tool, which judges what the project has built. The last line of `signoff
run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending. `.ci/run` installs what it uses, runs `make` and `make test`, and
prints its duration and CPU time. The run behind the results took 33 min 21 s and 112.7 CPU-minutes on an otherwise idle
8-core machine, against a budget of 150 CPU-minutes. `make test`
runs at most four simulations at a time (JOBS): on this machine a simulation's CPU time grows by
about 1.28 times when all eight cores run, and the run of 31f4888 with eight at a time took 194.4
CPU-minutes; with four at a time, 8cc3662 took 156.5. The benches of an earlier commit had taken
82.1 CPU-minutes on the machine of an earlier session, so figures of CPU time compare only on one
machine.

## Layout of the sources

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the parents tafbridge_core and tafbridge |
| layout/ | the shared layout parts, the first stage's and the divider's scripts, and our own measurements on their GDS |
| rtl/, synth/ | the sequencer, the real-number model and the sequencer's Yosys script |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks, one a bench, the includes they share, the model bench and the sequencer's testbenches |
| tools/ | the datasheet generator, the wake-up plot, the first stage's layout figure and the writers of the 100-seed records |
| meas/ | period averaging, ripple and settling figures from the benches' records |
| budget/ | the error-budget tool, whose choice of partitioning the netlist and the layout follow, and its Monte Carlo check |
| crossings/ | the configuration and table generator of `make crossings` |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, the cases they read, and the planted faults |
| doc/ | the datasheet, the design review table, the design notes and the generated results of the make targets |
