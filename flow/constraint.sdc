current_design tafbridge_seq

# CLOCK
create_clock -name clk -period 5000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# CLK and EN come through 1 kOhm and about 1 pF of pad and wiring (1.4 ns from 20 to 80%), and
# the source's own edge adds to that, so they get 2.5 ns, the slowest edge the Liberty tables cover.
set_input_transition 2.5 [all_inputs]
set_input_delay 0 -clock clk [get_ports en]

# EN is asynchronous. It clears every flop and the latch at once, and its release reaches the
# counter only through the two-flop synchronizer, which keeps the count enable low on the release
# edge, so a flop that leaves reset a cycle late changes nothing. Its paths keep only a delay bound,
# which is far inside the cycle that the synchronizer leaves.
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# hold, hold_b and READY decode the count alone. EN falling clears its flops, so each of them moves
# once, straight to its disabled level, and EN's paths to them are not timed.
set_false_path -from [get_ports en] -to [get_ports {hold hold_b ready}]

# OUTPUTS
# Level shifters take every output but READY, which drives a pin. Nothing downstream samples them
# on CLK, so they only have to settle within a fifth of the period.
set_load 0.005 [get_ports {en_q en_qb chop chop_b hold hold_b}]
set_load 0.01 [get_ports ready]
set_output_delay -max 1000 -clock clk [get_ports {chop chop_b hold hold_b ready}]
set_output_delay -min 0 -clock clk [get_ports {chop chop_b hold hold_b ready}]

# en_q and en_qb follow EN alone. A zero output delay makes them endpoints of its delay bound.
set_output_delay 0 -clock clk [get_ports {en_q en_qb}]

# CHOPPER CLOCK GATE
# OpenSTA infers a gating check only where the gated clock reaches a register, and chop leaves as
# a port, so data checks on the AND gate stand in: gate_q may change only after CLK falls at the
# gate and must settle before CLK rises there. The gate is found through gate_q, so this file must
# be read on the synthesized netlist, before hold repair.
set gate_enable [get_pins -of_objects [get_nets gate_q] -filter "direction == input"]
set gate_inputs [get_pins -of_objects [get_cells -of_objects $gate_enable] -filter "direction == input"]
if {[llength $gate_enable] != 1 || [llength $gate_inputs] != 2} {
  error "gate_q does not drive a two-input clock gate alone"
}
set gate_clock [get_pins -of_objects [get_cells -of_objects $gate_enable] \
  -filter "direction == input && full_name != [get_full_name $gate_enable]"]
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0

# OpenSTA times a data check within one cycle, which puts setup on the rising edge before the
# latch opens and hold on the falling edge a period before it. These move setup to the next rise
# and hold to the falling edge that opens the latch. Each stage warns that the pin is not a valid
# endpoint (STA-1551), but keeps and applies them and writes them into its SDC. Without them the
# routed setup slack reads -2500 ns.
set_multicycle_path 1 -setup -to $gate_enable
set_multicycle_path -1 -hold -to $gate_enable

# CHOPPER CLEAR
# EN reaches chop only through the latch's clear, which races CLK's next rise at the gate, so EN
# falling at least 5 ns before a rise must have taken gate_q down. The bound is timed to the gate's
# enable pin, the data check's endpoint, through the clear arc that flow/clear_arcs.tcl enables.
# EN's paths on to the ports are cut, because a bound there would have their 1000 ns output delay
# subtracted from it, and past the gate chop follows CLK's own edges.
set_max_delay 5 -ignore_clock_latency -from [get_ports en] -through $gate_enable
set_false_path -from [get_ports en] -to [get_ports {chop chop_b}]
