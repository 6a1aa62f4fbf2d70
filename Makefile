PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

SEQ := build/seq/tafbridge_seq.spice
WAKE_RUN := build/signoff/tafbridge.sim.wake/spec/wake/tt
WAKE_FILES := $(addprefix $(WAKE_RUN)/wake_,before_high.txt after_high.txt before_low.txt after_low.txt)

.PHONY: all deps seq wake plot test clean layout layout-png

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

# DRAWN FIRST STAGE
# KLayout finds the kit's PCells through KLAYOUT_PATH.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/gds/tafbridge_fs.gds

layout: $(GDS)
$(GDS): layout/tafbridge_fs.py budget/partition.json
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/tafbridge_fs.py -rd out=$@

layout-png: $(GDS)
	$(KLAYOUT) -r layout/snapshot.py -rd gds=$(GDS) -rd png=doc/tafbridge_fs.png -rd width=420 -rd height=1000

# TESTS AND SIGN-OFF
test: $(SEQ) $(GDS) deps
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tafbridge_fs.toml
	signoff run signoff/tafbridge.toml

clean:
	rm -rf build

# AREA LAW AGAINST MONTE CARLO
# Kept out of CI for its CPU time; the seed count must equal the samples of the rows in budget/montecarlo.toml.
MC_SAMPLES := 400
MC_RUN := build/signoff/montecarlo

.PHONY: montecarlo
montecarlo: deps
	@mkdir -p build
	/usr/bin/time -f "%U %S" -o build/montecarlo.time \
		signoff sim budget/montecarlo.toml pair_mc --corner tt -j 2 --samples $(MC_SAMPLES) --out $(MC_RUN)
	$(PYTHON) -m budget.montecarlo $(MC_RUN) --samples $(MC_SAMPLES) --time build/montecarlo.time --out doc/budget_monte_carlo.rst
