tafbridge level shifter alone, VDDD-level inputs through 1 kOhm, loaded by the chopper gates it drives
.include cells/tafbridge_ls.spice
.param period=5u edge=5n tfirst=1u

* SUPPLY AND INPUTS
* IN starts low, so the operating point leaves Q low, and it rises at tfirst for two clock periods.
vdd vdda 0 {vdd}
vin in_s 0 pulse(0 {vddd} {tfirst} {edge} {edge} {period / 2 - edge} {period})
vinb inb_s 0 pulse({vddd} 0 {tfirst} {edge} {edge} {period / 2 - edge} {period})
rin in_s in 1k
rinb inb_s inb 1k

xdut in inb q qb vdda 0 tafbridge_ls

* CHOPPER GATE LOAD
* One phase of tafbridge_fs: CH1 and CH2 (four NMOS and four PMOS), CHN (two NMOS), CHP (two
* PMOS) and the 20 fF wire estimate. Channels sit at the levels they switch in the core: the
* input common mode, the folding nodes near VSS and the cascode sources near VDDA.
.subckt bench_chop_load g vdda vss vmid vlow vhigh
xn1 vmid g vmid vss sg13_hv_nmos w=10u l=0.45u
xn2 vmid g vmid vss sg13_hv_nmos w=10u l=0.45u
xn3 vmid g vmid vss sg13_hv_nmos w=10u l=0.45u
xn4 vmid g vmid vss sg13_hv_nmos w=10u l=0.45u
xp1 vmid g vmid vdda sg13_hv_pmos w=20u l=0.4u
xp2 vmid g vmid vdda sg13_hv_pmos w=20u l=0.4u
xp3 vmid g vmid vdda sg13_hv_pmos w=20u l=0.4u
xp4 vmid g vmid vdda sg13_hv_pmos w=20u l=0.4u
xnl1 vlow g vlow vss sg13_hv_nmos w=4u l=0.45u
xnl2 vlow g vlow vss sg13_hv_nmos w=4u l=0.45u
xph1 vhigh g vhigh vdda sg13_hv_pmos w=8u l=0.4u
xph2 vhigh g vhigh vdda sg13_hv_pmos w=8u l=0.4u
cw g vss 20f
.ends bench_chop_load

vmid vmid 0 {vdd / 2}
vlow vlow 0 0.5
vhigh vhigh 0 {vdd - 0.5}
xlq q vdda 0 vmid vlow vhigh bench_chop_load
xlqb qb vdda 0 vmid vlow vhigh bench_chop_load

.options method=gear reltol=1e-4
.control
save in_s q qb vdda
tran 1n 11u

let va = v(vdda)[0]
let vah = va / 2
let vdh = vecmax(v(in_s)) / 2

* LEVELS
* Taken 50 ns before each input edge, so the instants follow tfirst and period. A latch that
* does not flip leaves Q and Qb at the wrong rail, which reads as nearly VDDA here.
meas tran qh1 find v(q) at=3.45u
meas tran ql1 find v(q) at=5.95u
meas tran qh2 find v(q) at=8.45u
meas tran ql2 find v(q) at=10.95u
meas tran qbl1 find v(qb) at=3.45u
meas tran qbh1 find v(qb) at=5.95u
meas tran qbl2 find v(qb) at=8.45u
meas tran qbh2 find v(qb) at=10.95u
let rail_q = max(max(abs(va - qh1), abs(ql1)), max(abs(va - qh2), abs(ql2)))
let rail_qb = max(max(abs(qbl1), abs(va - qbh1)), max(abs(qbl2), abs(va - qbh2)))
let rail = max(rail_q, rail_qb)
let rail_mv = 1e3 * rail
echo "rail_mv = $&rail_mv"

* DELAYS from the driver to half VDDA, only once the latch has followed every edge
* gap is the shorter time with both outputs below half VDDA, so a negative value is an overlap.
if rail < vah
  meas tran tqr1 trig v(in_s) val=$&vdh rise=1 targ v(q) val=$&vah rise=1
  meas tran tqf1 trig v(in_s) val=$&vdh fall=1 targ v(q) val=$&vah fall=1
  meas tran tqr2 trig v(in_s) val=$&vdh rise=2 targ v(q) val=$&vah rise=2
  meas tran tqf2 trig v(in_s) val=$&vdh fall=2 targ v(q) val=$&vah fall=2
  meas tran tqbf1 trig v(in_s) val=$&vdh rise=1 targ v(qb) val=$&vah fall=1
  meas tran tqbr1 trig v(in_s) val=$&vdh fall=1 targ v(qb) val=$&vah rise=1
  meas tran tqbf2 trig v(in_s) val=$&vdh rise=2 targ v(qb) val=$&vah fall=2
  meas tran tqbr2 trig v(in_s) val=$&vdh fall=2 targ v(qb) val=$&vah rise=2
  let rise_q = 1e9 * max(tqr1, tqr2)
  let fall_q = 1e9 * max(tqf1, tqf2)
  let rise_qb = 1e9 * max(tqbr1, tqbr2)
  let fall_qb = 1e9 * max(tqbf1, tqbf2)
  let tpd = max(max(rise_q, fall_q), max(rise_qb, fall_qb))
  let gap = min(rise_q - fall_qb, rise_qb - fall_q)
  echo "tpd_ns = $&tpd"
  echo "gap_ns = $&gap"
  echo "# Q rises $&rise_q ns and falls $&fall_q ns after IN, Qb rises $&rise_qb ns and falls $&fall_qb ns"
else
  echo "# level shifter did not flip: Q and Qb end $&rail_mv mV from their rails, no delays"
end
.endc
.end
