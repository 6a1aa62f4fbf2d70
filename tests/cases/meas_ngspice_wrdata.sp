* tiny RC deck that produced meas_ngspice_wrdata.txt (ngspice-45): real wrdata format sample
V1 inp 0 PULSE(0 1 1u 10n 10n 2u 5u)
V2 inn 0 0.1
R1 inp outp 1k
C1 outp 0 1n
R2 inn outn 1k
C2 outn 0 1n
Ven en 0 PULSE(0 1.2 3u 10n 10n 20u 40u)
Vr ready 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5u 12u 0 0.5u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata meas_ngspice_wrdata.txt vout vin ready en
.endc
.end
