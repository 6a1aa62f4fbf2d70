tafbridge gain under mismatch, choppers held in each phase in turn, bridge at +10 and -10 mV, closed loop
.include cells/tafbridge_core.spice
.include benches/drive.sp
.param edge=5n tstep=40u

* BRIDGE
* Balanced 1 kOhm arms with the unbalance as a source in series with each mid-point: the bridge's
* Thevenin form, so both steps of +-10 mV are one source each.
rb1 vbr bp 1k
rb2 bp 0 1k
rb3 vbr bn 1k
rb4 bn 0 1k
* 1 pF a side for the pads and wiring between the bridge and the IP, as in bench_bridge.
cpinp inp 0 1p
cpinn inn 0 1p
vsp inp bp pwl(0 5m {tstep + 1u} 5m {tstep + 1u + edge} -5m {3 * tstep + 1u} -5m {3 * tstep + 1u + edge} 5m)
vsn inn bn pwl(0 -5m {tstep + 1u} -5m {tstep + 1u + edge} 5m {3 * tstep + 1u} 5m {3 * tstep + 1u + edge} -5m)

* CHOPPER in phase 0 until 2 tstep + 1 us, then in phase 1
vc chop_s 0 pwl(0 0 {2 * tstep + 1u} 0 {2 * tstep + 1u + edge} {vddd})
vcb chop_bs 0 pwl(0 {vddd} {2 * tstep + 1u} {vddd} {2 * tstep + 1u + edge} 0)

xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* The tail ratio sets gm_A / gm_B and chopping does not average it, so the DC gain of each held phase
* carries it; the chopped gain is the mean of the two. A transient from the operating point at +10 mV in
* phase 0, then three steps: -10 mV, phase 1, +10 mV, each read after 40 us (about 13 closed-loop time
* constants). A fresh operating point in phase 1 fails on some seeds, so the transient carries the
* solution from phase to phase.
* ngspice's default abstol and chgtol: the looser ones of the other benches stalled the ramp at
* ff_cold (seed 1, every node NaN; design notes).
.options reltol=1e-4 abstol=1e-12 chgtol=1e-14
.control
optran 0 1 0 10n 30u 20u
save outp outn inp inn
* four intervals of tstep = 40 us and 1 us
tran 500n 161u
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran o0 find vo at=40.9u
meas tran i0 find vi at=40.9u
meas tran o1 find vo at=80.9u
meas tran i1 find vi at=80.9u
meas tran o2 find vo at=120.9u
meas tran i2 find vi at=120.9u
meas tran o3 find vo at=161u
meas tran i3 find vi at=161u
let g0 = (o0 - o1) / (i0 - i1)
let g1 = (o3 - o2) / (i3 - i2)
let gain = (g0 + g1) / 2
echo "# gain $&g0 in phase 0 and $&g1 in phase 1"
echo "gain = $&gain"
.endc
.end
