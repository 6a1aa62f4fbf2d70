# OpenSTA leaves preset and clear arcs untimed by default, and EN reaches the chopper clock gate
# only through the latch's clear. The flow sources this inside a procedure before each stage reads
# its SDC, so the variable is named in the global namespace.
set ::sta_preset_clear_arcs_enabled 1
