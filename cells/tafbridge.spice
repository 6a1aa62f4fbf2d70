* tafbridge
.subckt tafbridge inp inn outp outn en clk ready vdda vddd vss
xseq clk en en_q en_qb chop chop_b hold hold_b ready vddd vss tafbridge_seq
xcore inp inn outp outn en_q en_qb hold hold_b chop chop_b vdda vss tafbridge_core
.ends tafbridge
