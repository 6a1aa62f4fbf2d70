tafbridge loop stability, choppers static, Tian probes in the differential and common-mode loops
.include benches/bridge.sp

* SUPPLY AND BRIDGE
vdd vdda 0 {vdd}
vbr vbr 0 {vdd}
xbr vbr inp inn 0 bench_bridge vid=0 vexc={vdd}

* LEVEL-SHIFTER INPUTS, 1 kOhm source impedance
ven en_s 0 {vddd}
venb en_bs 0 0
vh hold_s 0 0
vhb hold_bs 0 {vddd}
vc chop_s 0 0
vcb chop_bs 0 {vddd}
rsen en_s en_d 1k
rsenb en_bs en_db 1k
rsh hold_s hold_d 1k
rshb hold_bs hold_db 1k
rsc chop_s chop_d 1k
rscb chop_bs chop_db 1k

* CORE, wired as tafbridge_core with the loops opened by probes at the second-stage outputs
* Every global loop passes there (the divider to pair B, and the divider midpoint to the CMFB), while
* each Miller loop stays closed inside tafbridge_ss.
xlsen en_d en_db en enb vdda 0 tafbridge_ls
xlshold hold_d hold_db hold holdb vdda 0 tafbridge_ls
xlschop chop_d chop_db ph phb vdda 0 tafbridge_ls
xbias en enb vbt vbn vbl vcn vcp vdda 0 tafbridge_bias
xfs inp inn tapp tapn o1 o2 vbt vbn vcn vcp vtop vhi ph phb vdda 0 tafbridge_fs
xssp o1 outp_s vbl en vdda 0 tafbridge_ss
xssn o2 outn_s vbl en vdda 0 tafbridge_ss
xcmfb cm vtop vhi vbl en enb vdda 0 tafbridge_cmfb
xdiv outp tapp tapn outn cm 0 tafbridge_div
xhold outp outn o1 o2 hold holdb vdda 0 tafbridge_hold
cwinp inp 0 20f
cwinn inn 0 20f
cwtapp tapp 0 20f
cwtapn tapn 0 20f
cwo1 o1 0 20f
cwo2 o2 0 20f
cwoutp outp 0 20f
cwoutn outn 0 20f
cwcm cm 0 20f
cwvtop vtop 0 20f
cwvhi vhi 0 20f
cwph ph 0 20f
cwphb phb 0 20f
cl1 outp 0 10p
cl2 outn 0 10p

* PROBES
vtp outp_s outp dc 0 ac 0
itp 0 outp_s dc 0 ac 0
vtn outn_s outn dc 0 ac 0
itn 0 outn_s dc 0 ac 0

* Operating point by a 50 us pseudo-transient with the supplies ramped over 20 us: Newton from zero
* fails at the cold corners, and ngspice's own fallback can stop short of the settled state. rshunt
* gives every node 1 pA/V, far below its junction leakage, without which the divider is singular.
* chgtol and abstol are loosened, and cshunt puts 1 fF on every node (far below the device
* capacitance there), because the ramp's first steps otherwise stall on some seeds.
.options method=gear klu abstol=1e-10 chgtol=1e-15 rshunt=1e12 cshunt=1e-15
.control
optran 0 0 0 10n 50u 20u
op

* STACK MARGINS, VDS minus VDSsat of the first stage's stacks, in mV
* The device names are the schematic's, so this part needs the schematic of tafbridge_fs.
let margin_sink = 1e3 * min(@n.xfs.xs1.nsg13_hv_nmos[vds] - @n.xfs.xs1.nsg13_hv_nmos[vdss], @n.xfs.xs2.nsg13_hv_nmos[vds] - @n.xfs.xs2.nsg13_hv_nmos[vdss])
let margin_ncasc = 1e3 * min(@n.xfs.xcn1.nsg13_hv_nmos[vds] - @n.xfs.xcn1.nsg13_hv_nmos[vdss], @n.xfs.xcn2.nsg13_hv_nmos[vds] - @n.xfs.xcn2.nsg13_hv_nmos[vdss])
let margin_pcasc = 1e3 * min(abs(@n.xfs.xcp1.nsg13_hv_pmos[vds]) - abs(@n.xfs.xcp1.nsg13_hv_pmos[vdss]), abs(@n.xfs.xcp2.nsg13_hv_pmos[vds]) - abs(@n.xfs.xcp2.nsg13_hv_pmos[vdss]))
let margin_top = 1e3 * min(abs(@n.xfs.xt1.nsg13_hv_pmos[vds]) - abs(@n.xfs.xt1.nsg13_hv_pmos[vdss]), abs(@n.xfs.xt2.nsg13_hv_pmos[vds]) - abs(@n.xfs.xt2.nsg13_hv_pmos[vdss]))
let margin_tail = 1e3 * min(abs(@n.xfs.xta.nsg13_hv_pmos[vds]) - abs(@n.xfs.xta.nsg13_hv_pmos[vdss]), abs(@n.xfs.xtb.nsg13_hv_pmos[vds]) - abs(@n.xfs.xtb.nsg13_hv_pmos[vdss]))
let margin_pair = 1e3 * min(abs(@n.xfs.xa1_1.nsg13_hv_pmos[vds]) - abs(@n.xfs.xa1_1.nsg13_hv_pmos[vdss]), abs(@n.xfs.xb1_1.nsg13_hv_pmos[vds]) - abs(@n.xfs.xb1_1.nsg13_hv_pmos[vdss]))
echo "margin_sink_mv = $&margin_sink"
echo "margin_ncasc_mv = $&margin_ncasc"
echo "margin_pcasc_mv = $&margin_pcasc"
echo "margin_top_mv = $&margin_top"
echo "margin_tail_mv = $&margin_tail"
echo "margin_pair_mv = $&margin_pair"

* DIFFERENTIAL LOOP, the two sides driven in antiphase
alter vtp acmag=1
alter vtn acmag=-1
ac dec 20 1m 100meg
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=-1
ac dec 20 1m 100meg
alter itp acmag=0
alter itn acmag=0
let tdm = -1 / (1 - 1 / (2 * (ac1.i(vtp) * ac2.v(outp_s) - ac1.v(outp_s) * ac2.i(vtp)) + ac1.v(outp_s) + ac2.i(vtp)))
* The return ratio is positive at DC for negative feedback; its phase is unwrapped from 1 mHz, well
* inside the flat part of the loop gain.
let dm_db = db(tdm)
let dm_ph = 180 / pi * cph(tdm)
let dm_ph0 = dm_ph[0]
let dm_db0 = dm_db[0]
meas ac f_dm when dm_db=0 fall=1
meas ac ph_dm find dm_ph when dm_db=0 fall=1
let pm_dm = 180 + ph_dm
echo "pm_dm_deg = $&pm_dm"
echo "# dm loop: dc $&dm_db0 dB, phase at 1 mHz $&dm_ph0, crossing $&f_dm Hz"

* COMMON-MODE LOOP, the two sides driven in phase
alter vtp acmag=1
alter vtn acmag=1
ac dec 20 1m 100meg
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 20 1m 100meg
let tcm = -1 / (1 - 1 / (2 * (ac3.i(vtp) * ac4.v(outp_s) - ac3.v(outp_s) * ac4.i(vtp)) + ac3.v(outp_s) + ac4.i(vtp)))
let cm_db = db(tcm)
let cm_ph = 180 / pi * cph(tcm)
let cm_ph0 = cm_ph[0]
let cm_db0 = cm_db[0]
meas ac f_cm when cm_db=0 fall=1
meas ac ph_cm find cm_ph when cm_db=0 fall=1
let pm_cm = 180 + ph_cm
echo "pm_cm_deg = $&pm_cm"
echo "# cm loop: dc $&cm_db0 dB, phase at 1 mHz $&cm_ph0, crossing $&f_cm Hz"
.endc
.end
