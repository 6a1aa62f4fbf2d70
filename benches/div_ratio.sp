tafbridge_div ratio, 1 V across the outputs at mid supply
xdiv outp tapp tapn outn cm 0 tafbridge_div
vp outp 0 {vdd / 2 + 0.5}
vn outn 0 {vdd / 2 - 0.5}
.control
op
let ratio = (v(outp) - v(outn)) / (v(tapp) - v(tapn))
let err = 100 * (ratio / 100 - 1)
echo "ratio = $&ratio"
echo "ratio_err_pct = $&err"
.endc
.end
