tafbridge wake-up, whole circuit with the sequencer, EN just before and just after a CLK edge
.include cells/tafbridge_core.spice
.include cells/tafbridge.spice
.include benches/bridge.sp
.param ten=4.95u vic={vdd} period=5u edge=5n
.include benches/wake_circuit.sp
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn ready en

* EN JUST BEFORE A CLK EDGE, outputs starting at VDDA
tran 100n 70u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let ready = v(ready)
let en = v(en)
let vcm = (v(outp) + v(outn)) / 2
wrdata wake_before_high.txt vout vin ready en vcm
meas tran cm_before_high find vcm at=4.9u

* EN JUST AFTER A CLK EDGE, outputs starting at VSS
alterparam ten=5.05u
alterparam vic=0
reset
tran 100n 70u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let ready = v(ready)
let en = v(en)
let vcm = (v(outp) + v(outn)) / 2
wrdata wake_after_low.txt vout vin ready en vcm
meas tran cm_after_low find vcm at=4.9u
.endc
.end
