tafbridge chop, choppers running, bridge balanced, both ends of the clock duty range
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.param duty_lo=0.498 duty_hi=0.502 period=5u edge=5n t_hi=50u

* SUPPLY AND BRIDGE
vdd vdda 0 {vdd}
vbr vbr 0 {vdd}
xbr vbr inp inn 0 bench_bridge vid=0 vexc={vdd}

* LEVEL-SHIFTER INPUTS, 1 kOhm source impedance
ven en_s 0 {vddd}
venb en_bs 0 0
vh hold_s 0 0
vhb hold_bs 0 {vddd}
* CLK at the low end of its duty range for 10 periods, then at the high end: each source of a pair
* carries one part (the 8th pulse parameter is the number of pulses), so the sum switches duty
* cycle without a glitch at t_hi.
vc1 chop_s chop_s1 pulse(0 {vddd} 0 {edge} {edge} {duty_lo * period - edge} {period} 10)
vc2 chop_s1 0 pulse(0 {vddd} {t_hi} {edge} {edge} {duty_hi * period - edge} {period})
vcb1 chop_bs chop_bs1 pulse({vddd} 0 0 {edge} {edge} {duty_lo * period - edge} {period} 10)
vcb2 chop_bs1 0 pulse(0 {-vddd} {t_hi} {edge} {edge} {duty_hi * period - edge} {period})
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
* One transient: the low duty cycle is read over the 4 periods before t_hi, after 30 us of settling
* from the operating point; the high one over the last 4, after 10 us from a step of its residual
* (at most 0.8% of the raw offset). The windows' ends, 50 and 80 us, are the post script's --ends.
.control
optran 0 0 0 10n 50u 20u
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn
tran 20n 80u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata chop.txt vout vin
.endc
.end
