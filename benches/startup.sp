tafbridge bias start-up, from every node at zero with the supplies ramped, and with EN rising on a powered chip
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.param v0=0 en0=1 ten=2u edge=20n

* SUPPLIES AND BRIDGE
* The first case ramps both supplies from zero in 1 us (v0=0), the second holds them up (v0=1).
vdd vdda 0 pwl(0 {v0 * vdd} 1u {vdd})
vdi vddd 0 pwl(0 {v0 * vddd} 1u {vddd})
xbr vdda inp inn 0 bench_bridge vid=0 vexc={vdd}

* LEVEL-SHIFTER INPUTS through 1 kOhm
* EN follows VDDD, high from the start in the first case (en0=1) and rising at ten in the second (en0=0).
venc enc 0 pwl(0 {en0} {ten} {en0} {ten + edge} 1)
ben en_s 0 v = v(vddd) * v(enc)
benb en_bs 0 v = v(vddd) * (1 - v(enc))
rsen en_s en_d 1k
rsenb en_bs en_db 1k
rsh hold_d 0 1k
rshb vddd hold_db 1k
rsc chop_d 0 1k
rscb vddd chop_db 1k

cl1 outp 0 10p
cl2 outn 0 10p
xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* NOMINAL CURRENT
* The floor comes from the design's equation, never from the run it judges. A spare resistor of the
* multiplier's size, at about the same voltage, gives R at the corner and temperature, and btk gives
* the temperature for UT.
vrt vdda rt 0.1
xrt vdda rt 0 rppd w=1u l=160u
btk tk 0 v = temper

* The disabled operating point of the second case is singular without a leak at every node. rshunt
* gives 1 pA/V, far below the junction leakage it stands for and far below the floor.
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save vdda xdut.xopen.xbias.ns xdut.xopen.xbias.sx vrt#branch tk

* EVERY NODE AT ZERO, SUPPLIES RAMPED
* Steps of up to 100 ns where nothing moves: against 10 ns, a fifth of the time points, the same
* final currents, n and sx, and start-up times within 12 ns at the five corners (design notes).
tran 10n 30u 0 100n uic
let rcorner = 0.1 / abs(i(vrt)[length(time) - 1])
let ut = 8.617333e-5 * (v(tk)[0] + 273.15)
* The multiplier sets n UT ln(8) across R, with n of 1.3 to 1.5 in weak inversion and more in
* moderate inversion, so a healthy bias carries at least UT ln(8) / R at every corner. The floor is
* half of that (n = 1), so at most half of any healthy current, while a dead bias stays at pA.
* The 5% window around the run's own final value only judges the settling.
let vfloor = 0.5 * ut * ln(8)
let ifloor_ua = vfloor / rcorner * 1e6
set vfloor = "$&vfloor"
set rcorner = "$&rcorner"
let vr = v(vdda) - v(xdut.xopen.xbias.ns)
meas tran vfinal avg vr from=25u to=30u
let low = vfloor - vr
let off = abs(vr - vfinal) - 0.05 * vfinal
let bad = (low + abs(low)) / (2 * abs(low) + 1e-30) + (off + abs(off)) / (2 * abs(off) + 1e-30)
let tbad = time * bad / (bad + 1e-30)
let t_ramp = vecmax(tbad) * 1e6
let i_ramp = vfinal / rcorner * 1e6
set t_ramp = "$&t_ramp"
set i_ramp = "$&i_ramp"
set ut = "$&ut"

* SLOPE FACTOR AND START-UP NODE
* The multiplier's own resistor voltage over UT ln(8) is its effective n, so R drops out. Once the
* bias runs, sx must sit near VSS, or xmst keeps injecting into vbp and the current climbs.
meas tran sxfinal avg v(xdut.xopen.xbias.sx) from=25u to=30u
let n_ramp = vfinal / (ut * ln(8))
let sx_ramp = sxfinal * 1e3
set n_ramp = "$&n_ramp"
set sx_ramp = "$&sx_ramp"
echo "# floor $&ifloor_ua uA, R $&rcorner Ohm, UT $&ut V"

* VDDA AND VDDD UP, EN RISING
* Timed from EN's edge at 2 us. A sample counts from the edge on, and one not started by the end
* of the run gives the 30 us that follow the edge.
alterparam v0=1
alterparam en0=0
reset
tran 10n 32u 0 100n
let vr = v(vdda) - v(xdut.xopen.xbias.ns)
meas tran vfinal avg vr from=27u to=32u
let low = $vfloor - vr
let off = abs(vr - vfinal) - 0.05 * vfinal
let bad = (low + abs(low)) / (2 * abs(low) + 1e-30) + (off + abs(off)) / (2 * abs(off) + 1e-30)
let after = time - 2u
let late = (after + abs(after)) / 2
let tbad = late * bad / (bad + 1e-30)
let t_en = vecmax(tbad) * 1e6
let i_en = vfinal / $rcorner * 1e6
meas tran sxfinal avg v(xdut.xopen.xbias.sx) from=27u to=32u
let n_en = vfinal / ($ut * ln(8))
let sx_en = sxfinal * 1e3

* WORSE CASE
let t_start = $t_ramp
let i_start = $i_ramp
if t_en > t_start
  let t_start = t_en
end
if i_en < i_start
  let i_start = i_en
end
let n_start = $n_ramp
if n_en > n_start
  let n_start = n_en
end
let sx_start = $sx_ramp
if sx_en > sx_start
  let sx_start = sx_en
end
echo "t_start_us = $&t_start"
echo "ibias_ua = $&i_start"
echo "ibias_n = $&n_start"
echo "startup_sx_mv = $&sx_start"
echo "# supplies ramped $t_ramp us, $i_ramp uA, n $n_ramp, sx $sx_ramp mV"
echo "# EN rising $&t_en us, $&i_en uA, n $&n_en, sx $&sx_en mV"
.endc
.end
