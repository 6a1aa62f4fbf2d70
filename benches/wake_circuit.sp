* SUPPLIES AND BRIDGE
* The bridge has a supply of its own, so its excitation is not counted as the IP's.
vdd vdda 0 {vdd}
vdi vddd 0 {vddd}
vbr vbr 0 {vdd}
xbr vbr inp inn 0 bench_bridge vid=10m vexc={vdd}

* EN AND CLK, 1 kOhm source impedance, CLK rising at every multiple of the period
ven en_s 0 pulse(0 {vddd} {ten} {edge} {edge} 1 2)
vclk clk_s 0 pulse(0 {vddd} 0 {edge} {edge} {period / 2 - edge} {period})
rsen en_s en 1k
rsclk clk_s clk 1k
* 1 pF on EN and CLK for the pad and wiring they come through; bench_bridge gives the inputs
* theirs. These pins, like the options below, keep the timestep from collapsing on CLK edges at
* the cold corners (design notes).
cpen en 0 1p
cpclk clk 0 1p

cl1 outp 0 10p
cl2 outn 0 10p
cready ready 0 10f
xdut inp inn outp outn en clk ready vdda vddd 0 tafbridge

* Outputs start at a rail, VDDA in the first case and VSS in the second. The disabled amplifier leaves
* them floating, so a leak can take them there. Both rails gave the same settling time within 0.01 ns with
* either EN phase at every corner (design notes), so each phase takes one rail.
* At tt and cold its floating common sources pull both back to VDDA within 2 us of a release, so a
* bench switch holds both at vic until EN rises, and opens in the 20 ns after.
vpre pre 0 {vic}
vpctl pctl 0 pwl(0 1 {ten} 1 {ten + 20n} 0)
spre1 outp pre pctl 0 swpre
spre2 outn pre pctl 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1k roff=1e12
* The disabled circuit carries no current, so its operating point is singular without a leak at
* every node. rshunt gives 1 pA/V, far below the junction leakage it stands for.
* cshunt puts 1 fF on every node, far below the device capacitance there, and abstol and chgtol
* are loosened. With none of these and no 1 pF pins, the timestep collapsed on CLK edges at
* ss_cold, with the stdcell sequencer switching the choppers.
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15 klu rshunt=1e12 cshunt=1e-15
