tafbridge offset, choppers held, bridge balanced, closed loop
.include benches/leaves.sp
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.include benches/drive.sp
.param vid=0

xbr vbr inp inn 0 bench_bridge vid={vid} vexc={vdd}

* CHOPPER held in one phase
vc chop_s 0 0
vcb chop_bs 0 {vddd}

xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

.control
optran 0 1 0 10n 30u 20u
op
let vos = ((v(outp) - v(outn)) / 100 - (v(inp) - v(inn))) * 1e6
echo "vos_uv = $&vos"
let cm_err = abs((v(outp) + v(outn)) / 2 - v(vdda) / 2) * 1e3
echo "cm_err_mv = $&cm_err"
print v(xdut.xopen.o1) v(xdut.xopen.o2) v(xdut.xopen.xfs.fx1) v(xdut.xopen.xfs.fx2)
.endc
.end
