* tafbridge_ls
.subckt tafbridge_ls in inb q qb vdda vss
* LATCH
* Pull-downs about 20 times the loads, because they get only 1.08 V of gate drive at ss, -40 C.
xmn1 x in vss vss sg13_hv_nmos w=8u l=0.45u
xmn2 y inb vss vss sg13_hv_nmos w=8u l=0.45u
xmp1 x y vdda vdda sg13_hv_pmos w=0.3u l=2u
xmp2 y x vdda vdda sg13_hv_pmos w=0.3u l=2u

* OUTPUT BUFFERS
* Both sides identical, so the two phases switch as mirror images.
xmp3 xb x vdda vdda sg13_hv_pmos w=2u l=0.4u
xmn3 xb x vss vss sg13_hv_nmos w=1u l=0.45u
xmp4 yb y vdda vdda sg13_hv_pmos w=2u l=0.4u
xmn4 yb y vss vss sg13_hv_nmos w=1u l=0.45u
xmp5 qb xb vdda vdda sg13_hv_pmos w=8u l=0.4u
xmn5 qb xb vss vss sg13_hv_nmos w=4u l=0.45u
xmp6 q yb vdda vdda sg13_hv_pmos w=8u l=0.4u
xmn6 q yb vss vss sg13_hv_nmos w=4u l=0.45u
.ends tafbridge_ls
