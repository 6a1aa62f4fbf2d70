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
    +----------- [DIV] 99 : 2 : 99 units from OUTP to OUTN <---------+
                   midpoint --> [CMFB] against VDDA/2 --> top sources of FS
 [HOLD] shorts OUTP to OUTN, and the first-stage outputs, until hold is released
```

The bridge drives pair A through CH1 and the divider taps drive pair B through CH2. The two pairs'
currents meet at the folding nodes, where CHN and CHP demodulate the signal and move the offset of the
pairs, the sinks and the top sources up to the chopper frequency. In steady state gm_B times the tap
voltage equals gm_A times the input, so the gain is gm_A / gm_B times 100. The tails of both pairs come
from one mirror and are large (45 um x 4.5 um each), because chopping does not average their ratio.

The chopped offset appears at the output as a triangle at 200 kHz, which an average over whole chopper
periods removes. The closed-loop bandwidth (about 54 kHz at the typical corner) is chosen so that the
output settles in time while this triangle stays under the ripple limit.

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
| second rising CLK edge after EN | sequencer released (5 to 10 us after EN) |
| next CLK pulse | choppers start, on whole CLK pulses only |
| 2 cycles after release | hold released |
| 9 cycles after release | READY rises |
| EN falls | everything off at once, hold closed, READY low; the outputs float |

EN resets the sequencer asynchronously. Only the hold, the chopper clock gate and READY wait for its
two-flop synchronizer, so the bias starts without waiting for CLK.

Two rules follow from this, and the user of the IP must keep both:

- EN must be low while VDDD comes up. EN is the sequencer's only reset, so a sequencer powered up
  with EN high starts from an unknown state.
- CLK must run while EN is high. Nothing watches the clock, so if CLK stops the choppers freeze in one
  phase and the output carries 100 times the raw offset (about 35 mV at one sigma) while READY stays
  high.

## Results

All figures come from the schematic (no layout is drawn or extracted yet), from one run of `.ci/run`
on a clean clone on 2026-12-25, which ran `signoff run signoff/tafbridge.toml` at the five corners
(tt; ss and ff at -40 C and 125 C, with the supplies at their matching ends). Rows with samples use
fixed mismatch seeds; the value at tt is then the sigma (offset) or the worst seed at tt.

| Row | Limit | tt | Worst over the corners run | Where | View |
|---|---|---|---|---|---|
| offset_raw_sigma | at most 800 uV | 353.5 uV | 357.8 uV | ss_hot, 30 seeds | schematic |
| residual_offset | -30 to 30 uV | -11.0 uV | -12.0 uV | ss_hot, seed 5 of 20 | schematic |
| ripple | at most 100 mV | 47.1 mV | 58.7 mV | ff_hot, seed 13 of 20 | schematic |
| wakeup | at most 60 us | 36.4 us | 40.1 us | ss_hot | schematic |
| noise (estimate from .noise, choppers static) | at most 30 nV/rtHz | 20.9 nV/rtHz | 26.8 nV/rtHz | ss_hot | schematic |
| dc_gain | 98.5 to 101.5 | 100.13 | 100.19 | ss_hot | schematic |
| supply_current | at most 600 uA, at tt | 226.5 uA | (tt only) | tt | schematic |
| function_tt | 98.5 to 101.5 | 100.14 | (tt only) | tt | schematic |
| function | 98.5 to 101.5 | 100.14 | 100.19 | ss_hot | schematic |
| stability_dm | at least 60 deg | 88.9 deg | 88.7 deg | ff_cold | schematic |
| stability_cm | at least 45 deg | 70.6 deg | 67.1 deg | ff_hot | schematic |
| bias_startup | at most 10 us | 1.00 us | 1.01 us | ss_cold | schematic |
| ripple_stretch (stretch) | at most 40 mV | 47.1 mV, missed | 58.7 mV, missed | ff_hot, seed 13 | schematic |
| residual_stretch (stretch) | -10 to 10 uV | -11.0 uV, missed | -12.0 uV, missed | ss_hot, seed 5 | schematic |
| gain_mismatch (project row) | 98.5 to 101.5 | 99.28 to 100.96 | 101.13 | ss_cold, seed 27 of 30; run at tt, ss_cold, ff_cold | schematic |
| idd_off (project row, architecture's budget) | at most 1 uA | 0.059 uA | 1.08 uA, missed (pending) | ff_hot | schematic |

Not yet measured, and on the pending list: model_agreement, logic_bench, logic_reset,
logic_setup_slack, logic_hold_slack and logic_route (the model, the sequencer's bench and its
place-and-route flow are not built yet). The stretch rows gate nothing.

![Wake-up at tt: differential output and READY for EN just before and just after a CLK edge, outputs starting at VDDA and at VSS](doc/wake_tt.png)

doc/wake_tt.png is written by tools/plot_wake.py from the wake bench's records at tt of the same run
(`make` writes the same plot into build/).

## Commands

```
make        # builds the sequencer, runs the wake-up at the typical corner, plots it into build/
make test   # unit tests, then signoff run signoff/tafbridge.toml
```

Both install the Python packages of requirements.txt. The project needs ngspice, Yosys, the IHP SG13G2
PDK under `PDK_ROOT` (default /opt/pdk) and the `signoff` tool, which judges what the project has
built. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, signoff/pending. `.ci/run` installs what
it uses and runs `make test`, and prints its duration: on 8 cores it took 23 min 51 s on a clean clone
(2026-12-25), the run that the results above come from.

## Layout of the sources

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the parents tafbridge_core and tafbridge |
| rtl/, synth/ | the sequencer and its Yosys script |
| benches/ | ngspice decks, one a bench |
| meas/ | period averaging, ripple and settling figures from the benches' records |
| budget/ | the error-budget tool, whose choice of partitioning cells/tafbridge_fs.spice follows |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
