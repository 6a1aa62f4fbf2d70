tafbridge hv PMOS pair offset under mismatch, one to sixteen separate 75 um x 1 um units a device

* OPERATING POINT
* Pair A at tt in the schematic: 1.085 uA a unit (17.36 uA a tail over 16 units), |VGS| 0.578 V,
* |VDS| 1.157 V, so the gates sit at VDDA/2 and the drains at the folding-node voltage.
.param iunit=1.085u vfold=1.07 loopgain=1e9 swing=50m
vdd vdda 0 {vdd}
vcm cm 0 {vdd/2}
vfold fold 0 {vfold}

* ONE UNIT A DEVICE (75 um2)
it1 vdda s1 {2*iunit}
xa1_1 da1 cm s1 s1 sg13_hv_pmos w=75u l=1u
xb1_1 db1 gb1 s1 s1 sg13_hv_pmos w=75u l=1u
vma1 da1 fold 0
vmb1 db1 fold 0
bos1 os1 0 v = swing * tanh(-loopgain * (i(vma1) - i(vmb1)) / swing)
egb1 gb1 cm os1 0 1

* TWO UNITS A DEVICE (150 um2)
it2 vdda s2 {4*iunit}
xa2_1 da2 cm s2 s2 sg13_hv_pmos w=75u l=1u
xa2_2 da2 cm s2 s2 sg13_hv_pmos w=75u l=1u
xb2_1 db2 gb2 s2 s2 sg13_hv_pmos w=75u l=1u
xb2_2 db2 gb2 s2 s2 sg13_hv_pmos w=75u l=1u
vma2 da2 fold 0
vmb2 db2 fold 0
bos2 os2 0 v = swing * tanh(-loopgain * (i(vma2) - i(vmb2)) / swing)
egb2 gb2 cm os2 0 1

* FOUR UNITS A DEVICE (300 um2)
it4 vdda s4 {8*iunit}
xa4_1 da4 cm s4 s4 sg13_hv_pmos w=75u l=1u
xa4_2 da4 cm s4 s4 sg13_hv_pmos w=75u l=1u
xa4_3 da4 cm s4 s4 sg13_hv_pmos w=75u l=1u
xa4_4 da4 cm s4 s4 sg13_hv_pmos w=75u l=1u
xb4_1 db4 gb4 s4 s4 sg13_hv_pmos w=75u l=1u
xb4_2 db4 gb4 s4 s4 sg13_hv_pmos w=75u l=1u
xb4_3 db4 gb4 s4 s4 sg13_hv_pmos w=75u l=1u
xb4_4 db4 gb4 s4 s4 sg13_hv_pmos w=75u l=1u
vma4 da4 fold 0
vmb4 db4 fold 0
bos4 os4 0 v = swing * tanh(-loopgain * (i(vma4) - i(vmb4)) / swing)
egb4 gb4 cm os4 0 1

* EIGHT UNITS A DEVICE (600 um2)
it8 vdda s8 {16*iunit}
xa8_1 da8 cm s8 s8 sg13_hv_pmos w=75u l=1u
xa8_2 da8 cm s8 s8 sg13_hv_pmos w=75u l=1u
xa8_3 da8 cm s8 s8 sg13_hv_pmos w=75u l=1u
xa8_4 da8 cm s8 s8 sg13_hv_pmos w=75u l=1u
xa8_5 da8 cm s8 s8 sg13_hv_pmos w=75u l=1u
xa8_6 da8 cm s8 s8 sg13_hv_pmos w=75u l=1u
xa8_7 da8 cm s8 s8 sg13_hv_pmos w=75u l=1u
xa8_8 da8 cm s8 s8 sg13_hv_pmos w=75u l=1u
xb8_1 db8 gb8 s8 s8 sg13_hv_pmos w=75u l=1u
xb8_2 db8 gb8 s8 s8 sg13_hv_pmos w=75u l=1u
xb8_3 db8 gb8 s8 s8 sg13_hv_pmos w=75u l=1u
xb8_4 db8 gb8 s8 s8 sg13_hv_pmos w=75u l=1u
xb8_5 db8 gb8 s8 s8 sg13_hv_pmos w=75u l=1u
xb8_6 db8 gb8 s8 s8 sg13_hv_pmos w=75u l=1u
xb8_7 db8 gb8 s8 s8 sg13_hv_pmos w=75u l=1u
xb8_8 db8 gb8 s8 s8 sg13_hv_pmos w=75u l=1u
vma8 da8 fold 0
vmb8 db8 fold 0
bos8 os8 0 v = swing * tanh(-loopgain * (i(vma8) - i(vmb8)) / swing)
egb8 gb8 cm os8 0 1

* SIXTEEN UNITS A DEVICE (1200 um2)
it16 vdda s16 {32*iunit}
xa16_1 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_2 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_3 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_4 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_5 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_6 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_7 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_8 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_9 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_10 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_11 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_12 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_13 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_14 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_15 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xa16_16 da16 cm s16 s16 sg13_hv_pmos w=75u l=1u
xb16_1 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_2 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_3 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_4 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_5 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_6 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_7 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_8 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_9 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_10 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_11 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_12 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_13 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_14 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_15 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
xb16_16 db16 gb16 s16 s16 sg13_hv_pmos w=75u l=1u
vma16 da16 fold 0
vmb16 db16 fold 0
bos16 os16 0 v = swing * tanh(-loopgain * (i(vma16) - i(vmb16)) / swing)
egb16 gb16 cm os16 0 1

* BALANCE
* Each loop moves gate B until both drain currents are equal, so os<n> is the pair's input offset.
* The loop output is bounded to 50 mV, about 60 sigma of the one-unit pair, because gmin stepping
* otherwise found false solutions with gate B above 100 V. os<n> sits near zero, so vntol rather
* than reltol sets its accuracy.
.nodeset v(os1)=0 v(os2)=0 v(os4)=0 v(os8)=0 v(os16)=0
.options reltol=1e-5 vntol=1e-9 abstol=1e-15
.control
op
let vos = v(os1) * 1e3
echo "vos1_mv = $&vos"
let vos = v(os2) * 1e3
echo "vos2_mv = $&vos"
let vos = v(os4) * 1e3
echo "vos4_mv = $&vos"
let vos = v(os8) * 1e3
echo "vos8_mv = $&vos"
let vos = v(os16) * 1e3
echo "vos16_mv = $&vos"
.endc
.end
