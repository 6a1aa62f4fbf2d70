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
* joined by rdeg, which carries no current at balance and cuts the loop gain about three times,
* so the CM loop crosses well below the pole at vtop.
xmc1 vtop cm cs1 vss sg13_hv_nmos w=2u l=4u
xmc2 vdda vcm cs2 vss sg13_hv_nmos w=6u l=4u
xrdeg cs1 cs2 vss rppd w=0.5u l=577u
* At balance the top sources must carry the sinks' current less the pairs', 1.133 times four of
* the sense tail at every corner, so the tails are sized for that rather than from the bias ratio.
xmt1 cs1 vbl vss vss sg13_hv_nmos w=1.02u l=4u
xmt2 cs2 vbl vss vss sg13_hv_nmos w=3.06u l=4u

* TOP-SOURCE DIODE, a quarter of each top source
xmtd vtop vtop vdda vdda sg13_hv_pmos w=6u l=8u
xmtp vtop en vdda vdda sg13_hv_pmos w=1u l=0.4u
.ends tafbridge_cmfb
