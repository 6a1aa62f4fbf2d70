tafbridge input noise, choppers static, averaged over 150 to 250 kHz
.include cells/tafbridge_core.spice

* SUPPLY AND BRIDGE
* Balanced 1 kOhm arms with the AC stimulus in series with each mid-point, in opposite phase, so the
* stimulus is purely differential. The output noise is referred to the input by this gain.
vdd vdda 0 {vdd}
vbr vbr 0 {vdd}
rb1 vbr bp 1k
rb2 bp 0 1k
rb3 vbr bn 1k
rb4 bn 0 1k
* 1 pF a side for the pads and wiring between the bridge and the IP, as in bench_bridge.
cpinp inp 0 1p
cpinn inn 0 1p
vsig inp bp dc 0 ac 0.5
vsign inn bn dc 0 ac 0.5 180

* LEVEL-SHIFTER INPUTS, 1 kOhm source impedance
ven en_s 0 {vddd}
venb en_bs 0 0
vh hold_s 0 0
vhb hold_bs 0 {vddd}
vc chop_s 0 0
vcb chop_bs 0 {vddd}
rsen en_s en_d 1k
rsenb en_bs en_db 1k
rsh hold_s hold_d 1k
rshb hold_bs hold_db 1k
rsc chop_s chop_d 1k
rscb chop_bs chop_db 1k

cl1 outp 0 10p
cl2 outn 0 10p
xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* Operating point by a 50 us pseudo-transient with the supplies ramped over 20 us: Newton from zero
* fails at the cold corners, and ngspice's own fallback can stop short of the settled state. rshunt
* gives every node 1 pA/V, far below its junction leakage, without which the divider is singular.
* chgtol and abstol are loosened, and cshunt puts 1 fF on every node (far below the device
* capacitance there), because the ramp's first steps otherwise stall on some seeds.
* The default sparse solver stays here, because KLU gives wrong .noise results.
.options method=gear abstol=1e-10 chgtol=1e-15 rshunt=1e12 cshunt=1e-15
.control
optran 0 0 0 10n 50u 20u
ac lin 101 150k 250k
let hin = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
noise v(outp, outn) vsig lin 101 150k 250k
setplot noise1
let sin = onoise_spectrum^2 / ac1.hin^2
let vn = sqrt(mean(sin)) * 1e9
echo "vn_nv = $&vn"
let vn_flat = sqrt(mean(sin))
setplot ac1
let h200 = hin[50]
echo "# closed-loop gain at 200 kHz: $&h200"
.endc
.end
