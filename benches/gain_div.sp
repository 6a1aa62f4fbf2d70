tafbridge gain with the drawn divider, bridge at +10 and -10 mV, period-averaged transient
* Only the divider is a cell of this configuration, so the deck brings the other leaves itself.
.include cells/tafbridge_core.spice
.include cells/tafbridge_ls.spice
.include cells/tafbridge_bias.spice
.include cells/tafbridge_fs.spice
.include cells/tafbridge_ss.spice
.include cells/tafbridge_cmfb.spice
.include cells/tafbridge_hold.spice
.include benches/bridge.sp
.include benches/drive.sp
.param vid=10m duty=0.5 period=5u edge=5n

xbr vbr inp inn 0 bench_bridge vid={vid} vexc={vdd}

* CHOPPER CLOCK
vc chop_s 0 pulse(0 {vddd} 0 {edge} {edge} {duty * period - edge} {period})
vcb chop_bs 0 pulse({vddd} 0 0 {edge} {edge} {duty * period - edge} {period})

xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* trtol=50 lets the step grow sooner after each clock edge, as in the chop bench: half the time
* points, and gains within 0.004 of the default's at the five corners (design notes).
.options reltol=1e-4 trtol=50
.control
optran 0 1 0 10n 30u 20u
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn
tran 100n 40u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata gain_pos.txt vout vin
alterparam vid=-10m
reset
tran 100n 40u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata gain_neg.txt vout vin
.endc
.end
