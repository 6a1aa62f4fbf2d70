tafbridge supply current, whole circuit with the sequencer, enabled over whole periods then disabled
.include cells/tafbridge_core.spice
.include cells/tafbridge.spice
.include benches/bridge.sp
.param period=5u edge=5n

* SUPPLIES AND BRIDGE
* The bridge has a supply of its own, so its excitation is not counted as the IP's.
vdd vdda 0 {vdd}
vdi vddd 0 {vddd}
vbr vbr 0 {vdd}
xbr vbr inp inn 0 bench_bridge vid=10m vexc={vdd}

* EN AND CLK, 1 kOhm source impedance
* EN is high from 1 us to 41 us. The chopper runs from about 11 us, and the bias has settled long
* before the enabled window.
ven en_s 0 pulse(0 {vddd} 1u {edge} {edge} 40u 200u)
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

* The disabled circuit carries no current, so its operating point is singular without a leak at
* every node. rshunt gives 1 pA/V, far below the junction leakage it stands for.
* cshunt puts 1 fF on every node, far below the device capacitance there, and abstol and chgtol
* are loosened, as in the wake bench, where the timestep otherwise collapsed on CLK edges.
* trtol stays at its default: with trtol=50 the step collapsed at the sequencer's release edge at
* ff_cold (design notes).
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15 klu rshunt=1e12 cshunt=1e-15
.control
save vdd#branch vdi#branch ready
tran 100n 65u
let idd = -(vdd#branch + vdi#branch)
meas tran ion avg idd from=30u to=40u
meas tran ioff avg idd from=55u to=65u
let idda = -vdd#branch
let iddd = -vdi#branch
meas tran ioff_vdda avg idda from=55u to=65u
meas tran ioff_vddd avg iddd from=55u to=65u
meas tran vready_off avg v(ready) from=55u to=65u
let idd_ua = ion * 1e6
let idd_off_ua = ioff * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "# ready averages $&vready_off V disabled"
.endc
.end
