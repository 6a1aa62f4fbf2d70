tafbridge chopper clock with EN falling while CLK is low, routed sequencer and the chopper level shifter
.include cells/tafbridge_ls.spice
.param period=5u edge=5n spacing={4 * period} ten=1u
* EN falls in the low half-period after the first chop pulse, this long after CLK starts to fall:
* just after CLK falls, in the middle of the low phase, and 20 ns before CLK starts to rise.
.param after={edge + 10n} middle={period / 4} before={period / 2 - 20n}
.csparam period={period}
.csparam spacing={spacing}
.csparam vddd={vddd}

* SUPPLIES
vdd vdda 0 {vdd}
vdi vddd 0 {vddd}

* EN AND CLK, 1 kOhm source impedance, CLK rising at every multiple of the period
* EN rises 1 us into each span of four periods. CLK's third rising edge after that starts chop, and
* EN falls in the low phase that follows, once for each case.
ven en_s 0 pwl(0 0
+ {ten} 0 {ten + edge} {vddd} {3.5 * period + after} {vddd} {3.5 * period + after + edge} 0
+ {spacing + ten} 0 {spacing + ten + edge} {vddd}
+ {spacing + 3.5 * period + middle} {vddd} {spacing + 3.5 * period + middle + edge} 0
+ {2 * spacing + ten} 0 {2 * spacing + ten + edge} {vddd}
+ {2 * spacing + 3.5 * period + before} {vddd} {2 * spacing + 3.5 * period + before + edge} 0)
vclk clk_s 0 pulse(0 {vddd} 0 {edge} {edge} {period / 2 - edge} {period})
rsen en_s en 1k
rsclk clk_s clk 1k
* 1 pF on EN and CLK for the pad and wiring they come through, as in the wake bench
cpen en 0 1p
cpclk clk 0 1p

* SEQUENCER AND CHOPPER LEVEL SHIFTER
* The other outputs carry the loads that the flow's constraints give them, and the level shifter's
* outputs the 20 fF wire estimates of the core.
xseq clk en en_q en_qb chop chop_b hold hold_b ready vddd 0 tafbridge_seq_routed
xlschop chop chop_b ph phb vdda 0 tafbridge_ls
cenq en_q 0 5f
cenqb en_qb 0 5f
chold hold 0 5f
choldb hold_b 0 5f
cready ready 0 10f
cph ph 0 20f
cphb phb 0 20f

* As in the wake bench, 1 fF and 1 pA/V at every node and loosened abstol and chgtol keep the
* timestep from collapsing on CLK edges with the stdcell sequencer.
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15 klu rshunt=1e12 cshunt=1e-15
.control
save en clk chop hold_b ready
let tstop = 3 * spacing
tran 5n $&tstop 0 100n
let vhalf = vddd / 2

* WINDOWS
* Each runs from EN's fall through half VDDD to the start of CLK's next rise. The chop pulse
* before it must have reached VDDD, or the case proves nothing and no figure is printed.
let start1 = 3 * period
let start2 = start1 + spacing
let start3 = start2 + spacing
let low1 = start1 + period / 2
let low2 = start2 + period / 2
let low3 = start3 + period / 2
let next1 = start1 + period
let next2 = start2 + period
let next3 = start3 + period
meas tran pulse1 max v(chop) from=$&start1 to=$&low1
meas tran pulse2 max v(chop) from=$&start2 to=$&low2
meas tran pulse3 max v(chop) from=$&start3 to=$&low3
meas tran fall1 when v(en)=$&vhalf fall=1
meas tran fall2 when v(en)=$&vhalf fall=2
meas tran fall3 when v(en)=$&vhalf fall=3
meas tran chop1 max v(chop) from=$&fall1 to=$&next1
meas tran chop2 max v(chop) from=$&fall2 to=$&next2
meas tran chop3 max v(chop) from=$&fall3 to=$&next3
meas tran holdb1 max v(hold_b) from=$&fall1 to=$&next1
meas tran holdb2 max v(hold_b) from=$&fall2 to=$&next2
meas tran holdb3 max v(hold_b) from=$&fall3 to=$&next3
meas tran ready1 max v(ready) from=$&fall1 to=$&next1
meas tran ready2 max v(ready) from=$&fall2 to=$&next2
meas tran ready3 max v(ready) from=$&fall3 to=$&next3

let delay1 = 1e9 * (fall1 - low1)
let delay2 = 1e9 * (fall2 - low2)
let delay3 = 1e9 * (fall3 - low3)
let chop1_mv = 1e3 * chop1
let chop2_mv = 1e3 * chop2
let chop3_mv = 1e3 * chop3
echo "# EN crosses half VDDD $&delay1, $&delay2 and $&delay3 ns after CLK starts to fall"
echo "# chop peaks at $&chop1_mv, $&chop2_mv and $&chop3_mv mV in the three windows"

* hold_b and READY are low when EN falls, so a peak here is a glitch on the way to their
* disabled levels.
let pulse_least = min(min(pulse1, pulse2), pulse3)
if pulse_least > 0.9 * vddd
  let chop_peak_mv = max(max(chop1_mv, chop2_mv), chop3_mv)
  let hold_b_peak_mv = 1e3 * max(max(holdb1, holdb2), holdb3)
  let ready_peak_mv = 1e3 * max(max(ready1, ready2), ready3)
  echo "chop_peak_mv = $&chop_peak_mv"
  echo "hold_b_peak_mv = $&hold_b_peak_mv"
  echo "ready_peak_mv = $&ready_peak_mv"
else
  echo "# chop did not pulse before EN fell, so no figure"
end
.endc
.end
