tafbridge ripple at three times the raw offset sigma, offset injected inside the chopping, mismatch off
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.include benches/drive.sp
.include benches/offset_sigma.sp
.param duty_lo=0.498 duty_hi=0.502 period=5u edge=5n t_hi=35u
.param inject=10n
.csparam target={3 * offset_sigma}

xbr vbr inp inn 0 bench_bridge vid=0 vexc={vdd}

* CHOPPER CLOCK, as in the chop bench
vc1 chop_s chop_s1 pulse(0 {vddd} 0 {edge} {edge} {duty_lo * period - edge} {period} 7)
vc2 chop_s1 0 pulse(0 {vddd} {t_hi} {edge} {edge} {duty_hi * period - edge} {period})
vcb1 chop_bs chop_bs1 pulse({vddd} 0 0 {edge} {edge} {duty_lo * period - edge} {period} 7)
vcb2 chop_bs1 0 pulse(0 {-vddd} {t_hi} {edge} {edge} {duty_hi * period - edge} {period})

* EDGE BREAKPOINTS, as in the chop bench: sources that drive nothing and cut every clock edge into
* quarters, so that the step restarts inside each edge.
vbk1 bk1 0 pulse(0 1 0 {edge / 4} {edge / 4} {edge / 4} {period} 7)
vbk2 bk2 0 pulse(0 1 {duty_lo * period} {edge / 4} {edge / 4} {edge / 4} {period} 7)
vbk3 bk3 0 pulse(0 1 {t_hi} {edge / 4} {edge / 4} {edge / 4} {period})
vbk4 bk4 0 pulse(0 1 {t_hi + duty_hi * period} {edge / 4} {edge / 4} {edge / 4} {period})

xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* OFFSET INSIDE THE CHOPPING
* A current between the folding nodes, which CHN moves to the chopper frequency as it does the
* offset of the pairs and sinks. With mismatch off the circuit is symmetric, so the whole offset is
* this current's, and the clock's own coupling enters once, unscaled.
iinj xdut.xopen.xfs.fx1 xdut.xopen.xfs.fx2 dc {inject}

.options reltol=1e-4 trtol=50
.control
optran 0 1 0 10n 30u 20u

* CALIBRATION
* The operating point holds the choppers in their low phase. Two passes scale the current to the
* target offset, the second on the first's slope, so the figure holds to well under 1%.
let current = 10n
op
let offset = abs((v(outp) - v(outn)) / 100 - (v(inp) - v(inn)))
let current = current * target / offset
alterparam inject = $&current
reset
op
let offset = abs((v(outp) - v(outn)) / 100 - (v(inp) - v(inn)))
let current = current * target / offset
alterparam inject = $&current
reset
op
let offset_uv = 1e6 * abs((v(outp) - v(outn)) / 100 - (v(inp) - v(inn)))
let target_uv = 1e6 * target
echo "offset_uv = $&offset_uv"
echo "target_uv = $&target_uv"

set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn
tran 100n 55u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata ripple3s.txt vout vin
.endc
.end
