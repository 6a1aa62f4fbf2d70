* tafbridge_hold
.subckt tafbridge_hold outp outn o1 o2 hold holdb vdda vss
xmno outp hold outn vss sg13_hv_nmos w=4u l=0.45u
xmpo outp holdb outn vdda sg13_hv_pmos w=8u l=0.4u
xmni o1 hold o2 vss sg13_hv_nmos w=2u l=0.45u
xmpi o1 holdb o2 vdda sg13_hv_pmos w=4u l=0.4u
.ends tafbridge_hold
