* tafbridge_ss
.subckt tafbridge_ss in out vbl en vdda vss
* Common source near VDDA minus a VSG, leaving the NMOS stack of the first stage room when hot.
xms out in vdda vdda sg13_hv_pmos w=20u l=1u
xml out vbl vss vss sg13_hv_nmos w=24u l=4u
* OFF
* While EN is low the gate would float, and a floating gate let the common source source mA into a
* grounded output. Long and narrow, so that its leakage when enabled stays far below the fold's uA.
xmoff in en vdda vdda sg13_hv_pmos w=1u l=2u

* MILLER COMPENSATION
* Rz near 1/gm of the common source cancels the right-half-plane zero.
xrz out nz vss rppd w=1u l=8u
xcc nz in cap_cmim w=60u l=60u
.ends tafbridge_ss
