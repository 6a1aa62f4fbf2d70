tafbridge input noise, choppers static, averaged over 150 to 250 kHz
.include cells/tafbridge_core.spice
.include benches/drive.sp

* BRIDGE
* Balanced 1 kOhm arms with the AC stimulus in series with each mid-point, in opposite phase, so the
* stimulus is purely differential. The output noise is referred to the input by this gain.
rb1 vbr bp 1k
rb2 bp 0 1k
rb3 vbr bn 1k
rb4 bn 0 1k
* 1 pF a side for the pads and wiring between the bridge and the IP, as in bench_bridge.
cpinp inp 0 1p
cpinn inn 0 1p
vsig inp bp dc 0 ac 0.5
vsign inn bn dc 0 ac 0.5 180

* CHOPPER held in one phase
vc chop_s 0 0
vcb chop_bs 0 {vddd}

xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* KLU gives wrong .noise results, so this bench goes back to the default sparse solver.
.options sparse
.control
optran 0 1 0 10n 30u 20u
ac lin 101 150k 250k
let hin = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
noise v(outp, outn) vsig lin 101 150k 250k
setplot noise1
let sin = onoise_spectrum^2 / ac1.hin^2
let vn = sqrt(mean(sin)) * 1e9
echo "vn_nv = $&vn"
let vn_flat = sqrt(mean(sin))
* input-referred density in V/rtHz over the band, for the datasheet's plot
let vn_density = sqrt(sin)
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt vn_density
setplot ac1
let h200 = hin[50]
echo "# closed-loop gain at 200 kHz: $&h200"
.endc
.end
