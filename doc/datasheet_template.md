tafbridge datasheet
===================

tafbridge is a chopper-stabilized, fully differential bridge amplifier IP for IHP SG13G2. It amplifies
the output of a resistive bridge by 100 into 10 pF a side, and goes from enable to a settled output in
under 60 us at every corner, with no trim and no ripple-reduction loop. It is meant for sensor chips
that power the amplifier only while they measure. Partitioned input pairs placed common-centroid keep
the raw offset small, so the chopper ripple stays low enough for a closed-loop bandwidth that settles
in time. A small sequencer on the chip's 1.2 V core powers the amplifier up, holds its output, gates
the chopper clock and raises READY once the output has settled.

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

The bridge drives pair A and the divider taps drive pair B. Their currents meet at the folding nodes,
where the output choppers demodulate the signal and move the offset of the pairs, sinks and top
sources up to the chopper frequency. The gain is gm_A / gm_B times 100, and both tails come from one
mirror. The offset reaches the output as a triangle at 200 kHz, which an average over whole chopper
periods removes. Each pair device is eight units of 75 um x 2.5 um: the raw offset sets the
ripple, and the ripple is held to 100 mV at three times the raw offset's sigma at every corner
(row ripple_3sigma).

## Ports

The IP is the subcircuit `tafbridge inp inn outp outn en clk ready vdda vddd vss`.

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

Rules of use:

- CLK must run at 200 kHz with a 50% duty cycle within 0.2%. The duty cycle becomes the choppers' own,
  and each 0.1% of duty error leaves 0.2% of the raw offset as residual offset. The residual offset is
  specified at both ends of that range.
- EN must be low while VDDD comes up. EN is the sequencer's only reset.
- CLK must run while EN is high. Nothing watches the clock, so if CLK stops the choppers freeze in one
  phase and the output carries 100 times the raw offset while READY stays high (about 30 mV at one
  sigma of the raw offset, 298.8 uV over 100 seeds at tt in the project's record of `make offset100`).
- The output is read as its average over whole chopper periods (5 us), which removes the ripple.

## Operation and timing

| Event | Time |
|---|---|
| EN rises | bias, CMFB and VCM enabled at once through their level shifter |
| 2nd rising CLK edge after EN | sequencer released (5 to 10 us after EN) |
| 3rd rising CLK edge | choppers start, on whole CLK pulses only |
| 4th rising CLK edge | hold released, the loop settles from a zero differential state |
| 11th rising CLK edge | READY rises (50 to 55 us after EN) |
| EN falls | everything off at once, hold closed, READY low, the outputs float |

The bias starts within about 1.5 us of EN, so it has settled long before the hold is released, and
the loop then settles like a first-order system with a bandwidth of 37 to 60 kHz. While EN is low the
sequencer holds its internal clock still, so the disabled IP only leaks. In an RTL simulation of the
sequencer EN must fall from unknown or high to low to clear it, as it does when the chip's core comes
up.

The choppers see only whole CLK pulses. EN falling while CLK is high cuts the pulse short. EN
falling while CLK is low makes no pulse, unless it falls less than the sequencer's clear time (at most
5 ns) before CLK rises, when at most that much of the next pulse passes. A count outside the
sequencer's Gray sequence, which only an upset can make, starts the count again on the next rising
CLK edge: the hold closes, opens two cycles later and READY rises nine cycles after the restart.

## Electrical characteristics

All figures below come from @RUN@. Min and Max are the least and greatest value over the corners
and seeds run, and Typ is the value at tt (the median of the tt seeds where a row runs over seeds).
The corners are tt (3.3 V, 27 C) and ss and ff at -40 C and 125 C, with VDDA and VDDD at their slow
(3.0 V, 1.08 V) or fast (3.6 V, 1.32 V) ends. Mismatch rows use fixed seeds. The amplifier's rows
simulate every block as transistors, the first stage as extracted from its GDS (capacitance only)
and the other blocks from their schematics with 20 fF estimated on each net between blocks. The
noise is an estimate from .noise with the choppers static, because ngspice has no periodic noise
analysis. Rows named as stretch gate nothing.

@ELECTRICAL@

### Drawn first stage

The first stage with its four choppers is drawn from the kit's device cells as one half and its
image turned by 180 degrees, each pair well and chopper group in a P+ ring. DRC (the kit's KLayout
deck) and LVS (Magic and Netgen) run in the same sign-off, and the rows below judge the block alone.
The block carries the kit's nofill marking over its whole area, and the chip's fill must be kept out
of it.

@DRAWN@

### Drawn divider

The 99:2:99 divider is 245 rppd units in seven interdigitated rows, each middle resistor 4 x 4 units,
with dummies at every row end. Its own sign-off runs DRC, LVS and the rows below on the drawn and
extracted divider.

@DIVIDER@

## Real-number model

rtl/tafbridge_model.sv models the amplifier as a first-order closed loop of gain G and bandwidth
f_cl around the sequencer's own RTL, with the raw offset Vos chopped into a triangle of
2 G Vos tanh(pi f_cl / 2 f_ch) peak to peak, the hold, and a bias start-up delay T_start. At each
corner the model bench takes G and f_cl from a closed-loop AC run with the choppers static, Vos from
its operating points in both static chopper phases (half their difference, the part that the
choppers move), and T_start from a start-up run with EN rising. It then compares the model with a
separate transistor wake-up (EN 50 ns after a CLK edge, 10 mV in, 70 us). The wake-up error is taken
from EN, the error from release counts from the hold's release and leaves out the sequencer timing
that both share, and the time constants are fitted to the period-averaged output after the release.
Without mismatch the circuit is symmetric, and Vos is zero to the solver's precision.

@MODEL@

At tt the bench also runs two mismatch seeds, each with its own operating points, model and
transistor wake-up, so that the whole circuit chops a real raw offset. The model's ripple is compared
with the transistors' over the last two periods, and the READY gain is the transistors' own. The
ripple of the transistors without mismatch, in the table above, comes from the choppers' switching
alone, which the model lacks.

@SEEDS@

## Plots

![Wake-up at every corner](datasheet_wake.png)

![Residual offset and ripple over the seeds](datasheet_seeds.png)

![Input noise density](datasheet_noise.png)

![The drawn first stage](tafbridge_fs.png)

The wake-up, seed and noise plots come from the same run as the tables. The layout picture is
drawn from the GDS that the run extracted.

## Not met, not run

Rows that missed in the run:

@UNMET@

Rows without a value in the run:

@MISSING@

Items on the project's pending list at the time of writing:

@PENDING@

Not run in CI, and recorded elsewhere: the crossings of the specified ranges (make crossings), the
stack margins on the schematic (make margins) and the budget tool's area law against Monte Carlo
(make montecarlo), each in its own file under doc/. The model's long records, its linearity over the
input range and its output spectrum, are in doc/model_records.rst (make model-records).
