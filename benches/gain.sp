tafbridge gain, bridge at +10 and -10 mV, period-averaged transient
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.param vid=10m duty=0.5 period=5u edge=5n

* SUPPLY AND BRIDGE
vdd vdda 0 {vdd}
vbr vbr 0 {vdd}
xbr vbr inp inn 0 bench_bridge vid={vid} vexc={vdd}

* LEVEL-SHIFTER INPUTS, 1 kOhm source impedance
ven en_s 0 {vddd}
venb en_bs 0 0
vh hold_s 0 0
vhb hold_bs 0 {vddd}
vc chop_s 0 pulse(0 {vddd} 0 {edge} {edge} {duty * period - edge} {period})
vcb chop_bs 0 pulse({vddd} 0 0 {edge} {edge} {duty * period - edge} {period})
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
.options method=gear reltol=1e-4 klu abstol=1e-10 chgtol=1e-15 rshunt=1e12 cshunt=1e-15
.control
optran 0 0 0 10n 50u 20u
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn
tran 20n 40u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata gain_pos.txt vout vin
alterparam vid=-10m
reset
tran 20n 40u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata gain_neg.txt vout vin
.endc
.end
