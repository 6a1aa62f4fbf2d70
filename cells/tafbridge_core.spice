* tafbridge_core
.subckt tafbridge_core inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda vss
xopen inp inn outp outn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda vss tafbridge_core_open
.ends tafbridge_core

* The core with the second-stage outputs (ssp, ssn) apart from the output nets, for the loop bench.
* Every global loop passes there, while each Miller loop stays closed inside tafbridge_ss.
.subckt tafbridge_core_open inp inn outp outn ssp ssn en_d en_db hold_d hold_db chop_d chop_db vdda vss
* LEVEL SHIFTERS
xlsen en_d en_db en enb vdda vss tafbridge_ls
xlshold hold_d hold_db hold holdb vdda vss tafbridge_ls
xlschop chop_d chop_db ph phb vdda vss tafbridge_ls

* BLOCKS
xbias en enb vbt vbn vbl vcn vcp vdda vss tafbridge_bias
xfs inp inn tapp tapn o1 o2 vbt vbn vcn vcp vtop vhi ph phb vdda vss tafbridge_fs
xssp o1 ssp vbl en vdda vss tafbridge_ss
xssn o2 ssn vbl en vdda vss tafbridge_ss
xcmfb cm vtop vhi vbl en enb vdda vss tafbridge_cmfb
xdiv outp tapp tapn outn cm vss tafbridge_div
xhold outp outn o1 o2 hold holdb vdda vss tafbridge_hold

* WIRE LOAD ESTIMATES
* Until the core is drawn, each signal net between blocks carries 20 fF to ground.
cwinp inp vss 20f
cwinn inn vss 20f
cwtapp tapp vss 20f
cwtapn tapn vss 20f
cwo1 o1 vss 20f
cwo2 o2 vss 20f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwcm cm vss 20f
cwvtop vtop vss 20f
cwvhi vhi vss 20f
cwph ph vss 20f
cwphb phb vss 20f
.ends tafbridge_core_open
