tafbridge offset, choppers held, bridge balanced, closed loop
.include benches/leaves.sp
.include cells/tafbridge_core.spice
.param vid=0

* SUPPLY AND BRIDGE
vdd vdda 0 {vdd}
vbr vbr 0 {vdd}
rb1 vbr inp 1k
rb2 inp 0 1k
rb3 vbr inn 1k
rb4 inn 0 1k
* 1 pF a side for the pads and wiring between the bridge and the IP, as in bench_bridge.
cpinp inp 0 1p
cpinn inn 0 1p

* LEVEL-SHIFTER INPUTS, enabled, released, chopper held in one phase
ven en_s 0 {vddd}
venb en_bs 0 0
vh hold_s 0 0
vhb hold_bs 0 {vddd}
vc chop_s 0 0
vcb chop_bs 0 {vddd}
rsen en_s en_d 1k
rsenb en_bs en_db 1k
rsh hold_s hold_d 1k
rshb hold_bs hold_db 1k
rsc chop_s chop_d 1k
rscb chop_bs chop_db 1k

cl1 outp 0 10p
cl2 outn 0 10p
xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* Operating point by a 50 us pseudo-transient with the supplies ramped over 20 us: Newton from zero
* fails at the cold corners, and ngspice's own fallback can stop short of the settled state. rshunt
* gives every node 1 pA/V, far below its junction leakage, without which the divider is singular.
* chgtol and abstol are loosened, and cshunt puts 1 fF on every node (far below the device
* capacitance there), because the ramp's first steps otherwise stall on some seeds.
.options method=gear klu abstol=1e-10 chgtol=1e-15 rshunt=1e12 cshunt=1e-15
.control
optran 0 0 0 10n 50u 20u
op
let vos = ((v(outp) - v(outn)) / 100 - (v(inp) - v(inn))) * 1e6
echo "vos_uv = $&vos"
print v(xdut.o1) v(xdut.o2) v(xdut.xfs.fx1) v(xdut.xfs.fx2)
.endc
.end
