* tafbridge_bias
.subckt tafbridge_bias en enb vbt vbn vbl vcn vcp vdda vss
* BETA MULTIPLIER
* K = 8 in weak inversion, so the current is n UT ln(8) / R and gm follows 1/R.
* The multiplier's devices and the line mirrors are long and wide. The top sources carry the sinks'
* current less the tails', a small difference of two lines set here, so the mismatch of these
* devices moves the output common mode.
xmp1 vbp vbp vdda vdda sg13_hv_pmos w=40u l=2u
xmp2 nb vbp ns ns sg13_hv_pmos w=320u l=2u
xr1 vdda ns vss rppd w=1u l=160u
xmn1 vbp nb vss vss sg13_hv_nmos w=8u l=8u
xmn2 nb nb vss vss sg13_hv_nmos w=8u l=8u

* START-UP
* The pull-up only conducts with en high, so a disabled chip draws nothing here.
xmsp sx enb vdda vdda sg13_hv_pmos w=0.3u l=40u
xmsn sx nb vss vss sg13_hv_nmos w=2u l=1u
xmsd sx enb vss vss sg13_hv_nmos w=1u l=0.45u
xmst vbp sx vss vss sg13_hv_nmos w=1u l=1u

* SINK LINE, same L and density as the first-stage sinks
xmp3 vbn vbp vdda vdda sg13_hv_pmos w=80u l=2u
xmnb vbn vbn vss vss sg13_hv_nmos w=14.13u l=28.3u

* SECOND-STAGE LOAD LINE
xmp4 vbl vbp vdda vdda sg13_hv_pmos w=80u l=2u
xmnl vbl vbl vss vss sg13_hv_nmos w=2.4u l=4u

* TAIL LINE, same L and density as the tails
xmn3 vbt nb vss vss sg13_hv_nmos w=16u l=8u
xmpt vbt vbt vdda vdda sg13_hv_pmos w=15u l=4.5u

* NMOS CASCODE GATE
* Diode stack of a sink replica and a cascode replica, the cascode's at its own density, so the
* sinks sit above VDSsat at every temperature. The sink replica runs at half the sinks' density,
* which lowers vcn and gives the NMOS cascodes the headroom they need at 2.6 V differential output
* hot, taken from the sinks, which keep about 400 mV.
xmp5 vcn vbp vdda vdda sg13_hv_pmos w=40u l=2u
xmr1 vcn vcn rr vss sg13_hv_nmos w=26.8u l=8u
xmr2 rr rr vss vss sg13_hv_nmos w=14.15u l=28.3u

* PMOS CASCODE GATE
* Wide enough that vcp leaves the PMOS cascodes over 100 mV at 2.6 V differential output hot, and
* narrow enough that the top sources keep over 100 mV cold: 1.28 um left the cascodes 95 mV at
* ss_hot, 1.35 um the top sources 97 mV at ss_cold, and 1.31 um leaves both about 103 mV.
xmn4 vcp nb vss vss sg13_hv_nmos w=8u l=8u
xmrp vcp vcp vdda vdda sg13_hv_pmos w=1.31u l=4u

* DISABLE
* Every line goes to its off rail while en is low.
xmdp vbp en vdda vdda sg13_hv_pmos w=1u l=0.4u
xmdt vbt en vdda vdda sg13_hv_pmos w=1u l=0.4u
xmdc vcp en vdda vdda sg13_hv_pmos w=1u l=0.4u
xmdn nb enb vss vss sg13_hv_nmos w=1u l=0.45u
xmdb vbn enb vss vss sg13_hv_nmos w=1u l=0.45u
xmdl vbl enb vss vss sg13_hv_nmos w=1u l=0.45u
xmdr vcn enb vss vss sg13_hv_nmos w=1u l=0.45u
.ends tafbridge_bias
