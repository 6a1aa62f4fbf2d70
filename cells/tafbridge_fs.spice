* tafbridge_fs
.subckt tafbridge_fs inp inn tapp tapn o1 o2 vbt vbn vcn vcp vtop vhi ph phb vdda vss
* TAILS, four units each, drawn common-centroid
* Long and wide at low gm/Id, because gm_A / gm_B follows their current ratio and is not chopped.
* Separate instances, so each unit draws its own mismatch as it does on the chip.
xta_1 sa vbt vdda vdda sg13_hv_pmos w=11.25u l=4.5u
xta_2 sa vbt vdda vdda sg13_hv_pmos w=11.25u l=4.5u
xta_3 sa vbt vdda vdda sg13_hv_pmos w=11.25u l=4.5u
xta_4 sa vbt vdda vdda sg13_hv_pmos w=11.25u l=4.5u
xtb_1 sb vbt vdda vdda sg13_hv_pmos w=11.25u l=4.5u
xtb_2 sb vbt vdda vdda sg13_hv_pmos w=11.25u l=4.5u
xtb_3 sb vbt vdda vdda sg13_hv_pmos w=11.25u l=4.5u
xtb_4 sb vbt vdda vdda sg13_hv_pmos w=11.25u l=4.5u

* CH1
xc1sn inp ph ga1 vss sg13_hv_nmos w=10u l=0.45u
xc1sp inp phb ga1 vdda sg13_hv_pmos w=20u l=0.4u
xc1tn inn ph ga2 vss sg13_hv_nmos w=10u l=0.45u
xc1tp inn phb ga2 vdda sg13_hv_pmos w=20u l=0.4u
xc1xn inp phb ga2 vss sg13_hv_nmos w=10u l=0.45u
xc1xp inp ph ga2 vdda sg13_hv_pmos w=20u l=0.4u
xc1yn inn phb ga1 vss sg13_hv_nmos w=10u l=0.45u
xc1yp inn ph ga1 vdda sg13_hv_pmos w=20u l=0.4u

* CH2
* Taps enter in the opposite sense to the bridge, so the loop is negative in both phases.
xc2sn tapn ph gb1 vss sg13_hv_nmos w=10u l=0.45u
xc2sp tapn phb gb1 vdda sg13_hv_pmos w=20u l=0.4u
xc2tn tapp ph gb2 vss sg13_hv_nmos w=10u l=0.45u
xc2tp tapp phb gb2 vdda sg13_hv_pmos w=20u l=0.4u
xc2xn tapn phb gb2 vss sg13_hv_nmos w=10u l=0.45u
xc2xp tapn ph gb2 vdda sg13_hv_pmos w=20u l=0.4u
xc2yn tapp phb gb1 vss sg13_hv_nmos w=10u l=0.45u
xc2yp tapp ph gb1 vdda sg13_hv_pmos w=20u l=0.4u

* PAIR A, one instance a unit
* 75 um x 2.5 um a unit: the length, not more units, lowers the offset, so the folding nodes keep
* their capacitance and the output chopper's cascode term does not grow.
xa1_1 fx1 ga1 sa sa sg13_hv_pmos w=75u l=2.5u
xa1_2 fx1 ga1 sa sa sg13_hv_pmos w=75u l=2.5u
xa1_3 fx1 ga1 sa sa sg13_hv_pmos w=75u l=2.5u
xa1_4 fx1 ga1 sa sa sg13_hv_pmos w=75u l=2.5u
xa1_5 fx1 ga1 sa sa sg13_hv_pmos w=75u l=2.5u
xa1_6 fx1 ga1 sa sa sg13_hv_pmos w=75u l=2.5u
xa1_7 fx1 ga1 sa sa sg13_hv_pmos w=75u l=2.5u
xa1_8 fx1 ga1 sa sa sg13_hv_pmos w=75u l=2.5u
xa2_1 fx2 ga2 sa sa sg13_hv_pmos w=75u l=2.5u
xa2_2 fx2 ga2 sa sa sg13_hv_pmos w=75u l=2.5u
xa2_3 fx2 ga2 sa sa sg13_hv_pmos w=75u l=2.5u
xa2_4 fx2 ga2 sa sa sg13_hv_pmos w=75u l=2.5u
xa2_5 fx2 ga2 sa sa sg13_hv_pmos w=75u l=2.5u
xa2_6 fx2 ga2 sa sa sg13_hv_pmos w=75u l=2.5u
xa2_7 fx2 ga2 sa sa sg13_hv_pmos w=75u l=2.5u
xa2_8 fx2 ga2 sa sa sg13_hv_pmos w=75u l=2.5u

* PAIR B, one instance a unit
xb1_1 fx1 gb1 sb sb sg13_hv_pmos w=75u l=2.5u
xb1_2 fx1 gb1 sb sb sg13_hv_pmos w=75u l=2.5u
xb1_3 fx1 gb1 sb sb sg13_hv_pmos w=75u l=2.5u
xb1_4 fx1 gb1 sb sb sg13_hv_pmos w=75u l=2.5u
xb1_5 fx1 gb1 sb sb sg13_hv_pmos w=75u l=2.5u
xb1_6 fx1 gb1 sb sb sg13_hv_pmos w=75u l=2.5u
xb1_7 fx1 gb1 sb sb sg13_hv_pmos w=75u l=2.5u
xb1_8 fx1 gb1 sb sb sg13_hv_pmos w=75u l=2.5u
xb2_1 fx2 gb2 sb sb sg13_hv_pmos w=75u l=2.5u
xb2_2 fx2 gb2 sb sb sg13_hv_pmos w=75u l=2.5u
xb2_3 fx2 gb2 sb sb sg13_hv_pmos w=75u l=2.5u
xb2_4 fx2 gb2 sb sb sg13_hv_pmos w=75u l=2.5u
xb2_5 fx2 gb2 sb sb sg13_hv_pmos w=75u l=2.5u
xb2_6 fx2 gb2 sb sb sg13_hv_pmos w=75u l=2.5u
xb2_7 fx2 gb2 sb sb sg13_hv_pmos w=75u l=2.5u
xb2_8 fx2 gb2 sb sb sg13_hv_pmos w=75u l=2.5u

* SPILL
* Outputs that start high cut pair B off, and its share of the sinks then exceeds what the CMFB can
* supply through the top sources, a latch met at ss_cold. These devices carry B's tail current into
* both folding nodes once the taps rise 0.1 VDDA above VCM, and under 0.02% of it at balance.
xsp1 fx1 vhi sb sb sg13_hv_pmos w=20u l=1u
xsp2 fx2 vhi sb sb sg13_hv_pmos w=20u l=1u

* SINKS
* Low gm/Id and about 1800 um2, so their offset stays near 0.14 mV at the input. W/L as before, so
* the bias line's ratio and the stack margins hold.
xs1 fx1 vbn vss vss sg13_hv_nmos w=63.6u l=28.3u
xs2 fx2 vbn vss vss sg13_hv_nmos w=63.6u l=28.3u

* CHN at the NMOS cascode sources, NMOS only near ground
xcnsa fx1 ph y1 vss sg13_hv_nmos w=4u l=0.45u
xcnsb fx2 ph y2 vss sg13_hv_nmos w=4u l=0.45u
xcnxa fx1 phb y2 vss sg13_hv_nmos w=4u l=0.45u
xcnxb fx2 phb y1 vss sg13_hv_nmos w=4u l=0.45u

* CASCODES
* CHN and CHP swap them, and their threshold difference rectifies into residual offset. The NMOS
* cascodes give most of it, so they are 640 um2 each, the PMOS 160 um2, both at their old W/L, so
* their gate lines and stack margins hold.
xcn1 o1 vcn y1 vss sg13_hv_nmos w=80u l=8u
xcn2 o2 vcn y2 vss sg13_hv_nmos w=80u l=8u
xcp1 o1 vcp z1 vdda sg13_hv_pmos w=80u l=2u
xcp2 o2 vcp z2 vdda sg13_hv_pmos w=80u l=2u

* CHP at the PMOS cascode sources, PMOS only near VDDA
xcpsa t1 phb z1 vdda sg13_hv_pmos w=8u l=0.4u
xcpsb t2 phb z2 vdda sg13_hv_pmos w=8u l=0.4u
xcpxa t1 ph z2 vdda sg13_hv_pmos w=8u l=0.4u
xcpxb t2 ph z1 vdda sg13_hv_pmos w=8u l=0.4u

* TOP SOURCES, set by the CMFB
xt1 t1 vtop vdda vdda sg13_hv_pmos w=24u l=8u
xt2 t2 vtop vdda vdda sg13_hv_pmos w=24u l=8u
.ends tafbridge_fs
