tafbridge loop stability, choppers static, Tian probes in the differential and common-mode loops
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.include benches/drive.sp

xbr vbr inp inn 0 bench_bridge vid=0 vexc={vdd}

* CHOPPER held in one phase
vc chop_s 0 0
vcb chop_bs 0 {vddd}

* CORE with the loops opened at the second-stage outputs
xdut inp inn outp outn outp_s outn_s en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core_open

* PROBES
vtp outp_s outp dc 0 ac 0
itp 0 outp_s dc 0 ac 0
vtn outn_s outn dc 0 ac 0
itn 0 outn_s dc 0 ac 0

.control
optran 0 1 0 10n 30u 20u
op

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
let f_dm_khz = f_dm / 1e3
echo "pm_dm_deg = $&pm_dm"
echo "f_dm_khz = $&f_dm_khz"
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
