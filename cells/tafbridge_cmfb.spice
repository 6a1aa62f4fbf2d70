* tafbridge_cmfb
.subckt tafbridge_cmfb cm vtop vhi vbl en enb vdda vss
* VCM = VDDA / 2, VHI = 0.6 VDDA for the spill devices of pair B
xmvp va enb vdda vdda sg13_hv_pmos w=2u l=0.4u
xrv1a va vhi vss rppd w=0.5u l=308u
xrv1b vhi vcm vss rppd w=0.5u l=77u
xrv2 vcm vb vss rppd w=0.5u l=385u
xmvn vb en vss vss sg13_hv_nmos w=1u l=0.45u

* SENSE PAIR
* The sense device is a third of the reference one, so it can steer up to four times its
* nominal current into the top sources when the outputs start high. The tails are split and
* joined by rdeg, which carries no current at balance. rdeg sets the transconductance, and so
* both the common-mode error (whatever current the top sources lack at balance, over the
* transconductance) and the CM loop's crossing, which must stay below the pole at vtop.
xmc1 vtop cm cs1 vss sg13_hv_nmos w=4u l=4u
xmc2 vdda vcm cs2 vss sg13_hv_nmos w=12u l=4u
xrdeg cs1 cs2 vss rppd w=0.5u l=90u
* At balance the top sources must carry the sinks' current less the pairs', twice the sense tail.
* The tails are sized from that current as simulated at the five corners, not from the bias ratio.
xmt1 cs1 vbl vss vss sg13_hv_nmos w=1.98u l=4u
xmt2 cs2 vbl vss vss sg13_hv_nmos w=5.94u l=4u

* TOP-SOURCE DIODE, half of each top source
* Half rather than a quarter, so that it carries more current and the pole at vtop sits well
* above the CM loop's crossing.
xmtd vtop vtop vdda vdda sg13_hv_pmos w=12u l=8u
xmtp vtop en vdda vdda sg13_hv_pmos w=1u l=0.4u
.ends tafbridge_cmfb
