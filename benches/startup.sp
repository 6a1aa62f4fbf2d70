tafbridge bias start-up from every node at zero, supplies ramped in 1 us with EN high
.include cells/tafbridge_core.spice
.include benches/bridge.sp

* SUPPLIES AND BRIDGE
vdd vdda 0 pwl(0 0 1u {vdd})
vdi vddd 0 pwl(0 0 1u {vddd})
xbr vdda inp inn 0 bench_bridge vid=0 vexc={vdd}

* LEVEL-SHIFTER INPUTS follow VDDD through 1 kOhm
rsen vddd en_d 1k
rsenb en_db 0 1k
rsh hold_d 0 1k
rshb vddd hold_db 1k
rsc chop_d 0 1k
rscb vddd chop_db 1k

cl1 outp 0 10p
cl2 outn 0 10p
xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* The bias current is read across the multiplier's resistor, from the start of the ramp.
.options method=gear reltol=1e-4 klu
.control
save vdda xdut.xbias.ns
tran 10n 30u uic
let ibias = v(vdda) - v(xdut.xbias.ns)
meas tran ifinal avg ibias from=25u to=30u
let excess = abs(ibias - ifinal) - 0.05 * ifinal
let outside = (excess + abs(excess)) / (2 * abs(excess) + 1e-30)
let tout = time * outside
let t_start = vecmax(tout) * 1e6
echo "t_start_us = $&t_start"
let ib_ua = ifinal / 41.6k * 1e6
echo "# bias resistor current about $&ib_ua uA"
.endc
.end
