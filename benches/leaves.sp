* Every leaf block but the first stage. The first stage's own configuration supplies only that
* block, so its benches take the others from here; elsewhere signoff replaces these copies.
.include cells/tafbridge_bias.spice
.include cells/tafbridge_ss.spice
.include cells/tafbridge_cmfb.spice
.include cells/tafbridge_div.spice
.include cells/tafbridge_hold.spice
.include cells/tafbridge_ls.spice
