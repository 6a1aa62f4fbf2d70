tafbridge chop, choppers running, bridge balanced, both ends of the clock duty range
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.include benches/drive.sp
.param duty_lo=0.498 duty_hi=0.502 period=5u edge=5n t_hi=35u

xbr vbr inp inn 0 bench_bridge vid=0 vexc={vdd}

* CHOPPER CLOCK
* CLK at the low end of its duty range for 7 periods, then at the high end: each source of a pair
* carries one part (the 8th pulse parameter is the number of pulses), so the sum switches duty
* cycle without a glitch at t_hi.
vc1 chop_s chop_s1 pulse(0 {vddd} 0 {edge} {edge} {duty_lo * period - edge} {period} 7)
vc2 chop_s1 0 pulse(0 {vddd} {t_hi} {edge} {edge} {duty_hi * period - edge} {period})
vcb1 chop_bs chop_bs1 pulse({vddd} 0 0 {edge} {edge} {duty_lo * period - edge} {period} 7)
vcb2 chop_bs1 0 pulse(0 {-vddd} {t_hi} {edge} {edge} {duty_hi * period - edge} {period})

* EDGE BREAKPOINTS
* These sources drive nothing. Their corners cut every clock edge into quarters, so the step through
* the level shifters' switching restarts at a tenth of a quarter edge after each one. With breakpoints
* only at the edges' ends, trtol=50 let the time points inside an edge lie up to 1.0 ns apart, and
* one seed stalled inside an edge (design notes).
vbk1 bk1 0 pulse(0 1 0 {edge / 4} {edge / 4} {edge / 4} {period} 7)
vbk2 bk2 0 pulse(0 1 {duty_lo * period} {edge / 4} {edge / 4} {edge / 4} {period} 7)
vbk3 bk3 0 pulse(0 1 {t_hi} {edge / 4} {edge / 4} {edge / 4} {period})
vbk4 bk4 0 pulse(0 1 {t_hi + duty_hi * period} {edge / 4} {edge / 4} {edge / 4} {period})

xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

.options reltol=1e-4 trtol=50
* trtol=50 lets the step grow sooner after each clock edge. Against the default it moved the residual
* offsets by at most 0.03 uV and the ripple by 0.02 mV on six seeds (design notes).
* One transient: the low duty cycle is read over the 2 periods before t_hi, after 25 us of settling
* from the operating point; the high one over the last 2, after 10 us from a step of its residual
* (at most 0.8% of the raw offset). The windows' ends, 35 and 55 us, are the post script's --ends.
* Between clock edges the output is a straight ramp, so the step is let grow to 100 ns there.
.control
optran 0 1 0 10n 30u 20u
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn
tran 100n 55u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata chop.txt vout vin
.endc
.end
