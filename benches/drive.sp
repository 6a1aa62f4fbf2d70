* SUPPLY AND BRIDGE EXCITATION
vdd vdda 0 {vdd}
vbr vbr 0 {vdd}

* LEVEL-SHIFTER INPUTS, 1 kOhm source impedance
* EN high and hold released. The bench drives the chopper at chop_s and chop_bs.
ven en_s 0 {vddd}
venb en_bs 0 0
vh hold_s 0 0
vhb hold_bs 0 {vddd}
rsen en_s en_d 1k
rsenb en_bs en_db 1k
rsh hold_s hold_d 1k
rshb hold_bs hold_db 1k
rsc chop_s chop_d 1k
rscb chop_bs chop_db 1k

* OUTPUT LOADS
cl1 outp 0 10p
cl2 outn 0 10p

* OPERATING POINT
* optran 0 1 0 10n 30u 20u: dynamic gmin stepping, then, only if that fails, a 30 us pseudo-transient
* with the supplies ramped over 20 us. Direct Newton from zero is skipped: at the cold corners it
* reached states far from the working one (design notes). Gmin stepping found every operating point of
* a whole run, and the figures matched those of the ramp within its own settling (design notes).
* rshunt gives every node 1 pA/V, far below its junction leakage, without which the divider is
* singular. chgtol and abstol are loosened, and cshunt puts 1 fF on every node (far below the device
* capacitance there), because the ramp's first steps otherwise stall on some seeds. A bench that
* needs other options sets them after this file, and ngspice takes the last value given.
.options method=gear klu abstol=1e-10 chgtol=1e-15 rshunt=1e12 cshunt=1e-15
