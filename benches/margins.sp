tafbridge first-stage stack margins, choppers static, bridge balanced, closed loop
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.include benches/drive.sp

xbr vbr inp inn 0 bench_bridge vid=0 vexc={vdd}

* CHOPPER held in one phase
vc chop_s 0 0
vcb chop_bs 0 {vddd}

* core with its second-stage outputs tied to the output nets, as in tafbridge_core
xdut inp inn outp outn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core_open

.control
optran 0 1 0 10n 30u 20u
op

* VDS MINUS VDSSAT, mV, worse side
* These are the schematic's device names, which extraction renames, so this bench runs only with
* --schematic (make margins) and no row reads it.
let margin_sink = 1e3 * min(@n.xdut.xfs.xs1.nsg13_hv_nmos[vds] - @n.xdut.xfs.xs1.nsg13_hv_nmos[vdss], @n.xdut.xfs.xs2.nsg13_hv_nmos[vds] - @n.xdut.xfs.xs2.nsg13_hv_nmos[vdss])
let margin_ncasc = 1e3 * min(@n.xdut.xfs.xcn1.nsg13_hv_nmos[vds] - @n.xdut.xfs.xcn1.nsg13_hv_nmos[vdss], @n.xdut.xfs.xcn2.nsg13_hv_nmos[vds] - @n.xdut.xfs.xcn2.nsg13_hv_nmos[vdss])
let margin_pcasc = 1e3 * min(abs(@n.xdut.xfs.xcp1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfs.xcp1.nsg13_hv_pmos[vdss]), abs(@n.xdut.xfs.xcp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfs.xcp2.nsg13_hv_pmos[vdss]))
let margin_top = 1e3 * min(abs(@n.xdut.xfs.xt1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfs.xt1.nsg13_hv_pmos[vdss]), abs(@n.xdut.xfs.xt2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfs.xt2.nsg13_hv_pmos[vdss]))
let margin_tail = 1e3 * min(abs(@n.xdut.xfs.xta.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfs.xta.nsg13_hv_pmos[vdss]), abs(@n.xdut.xfs.xtb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfs.xtb.nsg13_hv_pmos[vdss]))
let margin_pair = 1e3 * min(abs(@n.xdut.xfs.xa1_1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfs.xa1_1.nsg13_hv_pmos[vdss]), abs(@n.xdut.xfs.xb1_1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfs.xb1_1.nsg13_hv_pmos[vdss]))
echo "margin_sink_mv = $&margin_sink"
echo "margin_ncasc_mv = $&margin_ncasc"
echo "margin_pcasc_mv = $&margin_pcasc"
echo "margin_top_mv = $&margin_top"
echo "margin_tail_mv = $&margin_tail"
echo "margin_pair_mv = $&margin_pair"
.endc
.end
