SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = tafbridge_seq
export DESIGN_NICKNAME = tafbridge_seq
export PLATFORM = ihp-sg13g2

# NETLIST
# The flow places the Yosys netlist that the transistor benches simulate, and synthesizes nothing
# of its own. flow/seq_flow.sh names it in SEQ_NETLIST.
ifeq ($(SEQ_NETLIST),)
$(error SEQ_NETLIST must name the sequencer's gate-level netlist)
endif
export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export PLATFORM_TCL = $(SEQ_FLOW_DIR)/clear_arcs.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 6
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export PDN_TCL = $(SEQ_FLOW_DIR)/pdn.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The flow's own arguments and the two above, without dummy loads: the final report's image step
# hung on the dummy load's unconnected output.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
	-distance_between_buffers 100 -dont_use_dummy_load

# PLACEMENT
# Timing-driven placement starts by removing every buffer, the netlist's own among them.
export GPL_TIMING_DRIVEN = 0

# TIMING REPAIR
# Repair may resize cells and add buffers, but must leave the netlist's logic as it is. Pin swaps
# would also move the clock gate's data checks off the AND gate's pins.
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_BUFFER_REMOVAL = 1

# ROUTING
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(SEQ_FLOW_DIR)/fill.tcl
# No decap cells in the fill, as signoff's closing notes for the kit advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
