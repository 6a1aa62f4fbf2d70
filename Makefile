PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

SEQ := build/seq/tafbridge_seq.spice
WAKE_RUN := build/signoff/tafbridge.sim.wake/spec/wake/tt
WAKE_FILES := $(addprefix $(WAKE_RUN)/wake_,before_high.txt after_high.txt before_low.txt after_low.txt)

.PHONY: all deps seq wake plot test clean

all: plot

# PYTHON PACKAGES
deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# SEQUENCER NETLIST
seq: $(SEQ)
$(SEQ): rtl/tafbridge_seq.sv synth/tafbridge_seq.tcl
	@mkdir -p $(dir $@)
	yosys -q -c synth/tafbridge_seq.tcl -- rtl/tafbridge_seq.sv $@

# WAKE-UP AT THE TYPICAL CORNER
wake: $(SEQ) deps
	signoff sim signoff/tafbridge.toml wake --corner tt
	$(PYTHON) -m meas wake $(WAKE_FILES) --period 5e-6 --limit-us 60 --gain 100 --tol 0.01

plot: wake
	$(PYTHON) tools/plot_wake.py $(WAKE_FILES) -o build/wake_tt.png --title "tafbridge wake-up, schematic, tt"
	@echo "wrote build/wake_tt.png"

# TESTS AND SIGN-OFF
test: $(SEQ) deps
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tafbridge.toml

clean:
	rm -rf build
