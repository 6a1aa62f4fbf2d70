PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

SEQ := build/seq/tafbridge_seq.spice
GDS := build/gds/tafbridge_fs.gds
DIV_GDS := build/gds/tafbridge_div.gds
# KLayout finds the kit's PCells through KLAYOUT_PATH.
# The kit's PCell library writes and deletes a fixed file in the temporary folder while it loads,
# so two layout builds at once (signoff runs faults side by side) each get a folder of their own.
# KLAYOUT opens the folder, KLAYOUT_AGAIN runs in it later in the same recipe line, and DONE removes it.
KLAYOUT_AGAIN := TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KLAYOUT := tmp=$$(mktemp -d) && $(KLAYOUT_AGAIN)
DONE := status=$$?; rm -rf $$tmp; exit $$status
WAKE_RUN := build/signoff/tafbridge.sim.wake/spec/wake/tt
WAKE_FILES := $(addprefix $(WAKE_RUN)/wake_,before_high.txt after_low.txt)

.PHONY: all deps seq wake plot test clean layout layout-div layout-png

all: plot

# PYTHON PACKAGES
deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# SEQUENCER NETLIST
seq: $(SEQ)
$(SEQ): rtl/tafbridge_seq.sv synth/tafbridge_seq.tcl synth/spice_body.tcl
	@mkdir -p $(dir $@)
	yosys -q -c synth/tafbridge_seq.tcl -- rtl/tafbridge_seq.sv $@

# ROUTED SEQUENCER
# The flow runs outside sign-off here and works in build/seq_flow, also when a planted fault's
# build runs this target under signoff. Its routed netlist is written as SPICE for the runt bench.
ROUTED := build/seq_flow/tafbridge_seq_routed.spice
ROUTED_FINAL := build/seq_flow/results/ihp-sg13g2/tafbridge_seq/base/6_final.v

.PHONY: routed
routed: $(ROUTED)
$(ROUTED): $(SEQ) $(wildcard flow/*)
	env -u SIGNOFF_DIR bash flow/seq_flow.sh
	yosys -q -c flow/routed_spice.tcl -- $(ROUTED_FINAL) build/seq/tafbridge_seq_cells.v $@

# WAKE-UP AT THE TYPICAL CORNER
# Every row simulates the first stage and the divider as extracted from their GDS, so the wake-up needs both.
wake: $(SEQ) $(GDS) $(DIV_GDS) deps
	signoff sim signoff/tafbridge.toml wake --corner tt
	$(PYTHON) -m meas wake $(WAKE_FILES) --period 5e-6 --limit-us 60 --gain 100 --tol 0.01

plot: wake
	$(PYTHON) tools/plot_wake.py $(WAKE_FILES) -o build/wake_tt.png --title "tafbridge wake-up, first stage and divider extracted, tt"
	@echo "wrote build/wake_tt.png"

# DRAWN FIRST STAGE
layout: $(GDS) $(DIV_GDS)
$(GDS): layout/tafbridge_fs.py layout/parts.py budget/partition.json
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/tafbridge_fs.py -rd out=$@; $(DONE)

# DRAWN DIVIDER
layout-div: $(DIV_GDS)
$(DIV_GDS): layout/tafbridge_div.py layout/parts.py cells/tafbridge_div.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/tafbridge_div.py -rd out=$@; $(DONE)

layout-png: $(GDS) $(DIV_GDS) deps
	@mkdir -p build/png
	$(KLAYOUT) -r layout/snapshot.py -rd gds=$(GDS) -rd png=build/png/fs.png -rd width=420 -rd height=1000 \
	  && $(KLAYOUT_AGAIN) -r layout/snapshot.py \
	  -rd gds=$(GDS) -rd png=build/png/fs_pins_right.png -rd width=1200 -rd height=420 -rd box=53,300,96,315 \
	  && $(KLAYOUT_AGAIN) -r layout/snapshot.py \
	  -rd gds=$(GDS) -rd png=build/png/fs_pins_left.png -rd width=1200 -rd height=420 -rd box=-94,300,-51,315 \
	  && $(KLAYOUT_AGAIN) -r layout/snapshot.py \
	  -rd gds=$(DIV_GDS) -rd png=doc/tafbridge_div.png -rd width=1000 -rd height=440 \
	  && $(PYTHON) tools/layout_figure.py build/png/fs.png build/png/fs_pins_right.png build/png/fs_pins_left.png \
	  -o doc/tafbridge_fs.png; $(DONE)

# TESTS AND SIGN-OFF
# At most four runs at a time. On an idle 8-core machine a chop run took 28 CPU-seconds with eight
# at a time and 22 with four (ff_cold, 6 to 8 seeds, signoff sim): eight take 0.79 times the wall
# time for 1.28 times the CPU time, and CPU time is what CI is budgeted on.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
test: $(SEQ) $(GDS) $(DIV_GDS) $(ROUTED) deps
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) signoff/tafbridge_fs.toml
	signoff run -j $(JOBS) signoff/tafbridge_div.toml
	signoff run -j $(JOBS) signoff/tafbridge.toml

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

# STACK MARGINS ON THE SCHEMATIC
# The margins bench reads devices inside tafbridge_fs by their schematic names, which extraction
# renames, so it stays out of sign-off and runs here with --schematic. Each stack is judged with the
# bridge balanced and at MARGIN_SWINGS mV either way, which the gain of 100 puts across the outputs.
# A margin below zero, a missing figure or an output more than MARGIN_SWING_TOL percent short of its
# swing is a miss that fails the target. A margin below MARGIN_HEADROOM mV is listed and fails nothing.
MARGIN_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MARGIN_NAMES := sink ncasc pcasc top tail pair
MARGIN_SWINGS := 24 26
MARGIN_HEADROOM := 100
MARGIN_SWING_TOL := 1.5
MARGIN_RUN := build/signoff/margins
MARGIN_DOC := doc/stack_margins.rst
MARGIN_TIME := build/margins.time
MARGIN_LIST := build/margins.misses
MARGIN_CMD := signoff sim signoff/tafbridge.toml margins --schematic \
	--corner $(shell echo $(MARGIN_CORNERS) | tr ' ' ',') -j 2 --out $(MARGIN_RUN)

.PHONY: margins
margins:
	@mkdir -p build
	rm -f $(MARGIN_TIME) $(MARGIN_LIST)
	-/usr/bin/time -f "%U %S" -o $(MARGIN_TIME) $(MARGIN_CMD)
	@commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- cells benches signoff || commit="$$commit with uncommitted changes"; \
	cpu=$$(awk '{ printf "%.0f", $$1 + $$2 }' $(MARGIN_TIME) 2>/dev/null); \
	\
	figure() { sed -n "s/^$$2 = //p" $(MARGIN_RUN)/spec/margins/$$1/run.log 2>/dev/null | tail -n 1; }; \
	number() { echo "$$1" | grep -Eq '^-?[0-9.]+([eE][-+]?[0-9]+)?$$'; }; \
	below() { awk -v a="$$1" -v b="$$2" 'BEGIN { exit !(a + 0 < b + 0) }'; }; \
	title() { case $$1 in sink) echo "Sink";; ncasc) echo "NMOS cascode";; pcasc) echo "PMOS cascode";; \
	  top) echo "Top source";; tail) echo "Tail";; pair) echo "Pair";; esac; }; \
	label() { if [ $$1 = 0 ]; then echo "balance"; else awk -v s=$$1 'BEGIN { printf "%.1f V", s / 10 }'; fi; }; \
	points() { if [ $$1 = 0 ]; then echo bal; else echo p$$1 n$$1; fi; }; \
	\
	: "worse of the given operating points, empty if one of them has no figure"; \
	worst() { corner=$$1; name=$$2; shift 2; result=; \
	  for point in "$$@"; do \
	    key=margin_$${name}_$${point}_mv; [ $$point = bal ] && key=margin_$${name}_mv; \
	    value=$$(figure $$corner $$key); number "$$value" || return 0; \
	    if [ -z "$$result" ] || below $$value $$result; then result=$$value; fi; \
	  done; echo $$result; }; \
	\
	: "the worse device behind it, from the bench's per-device lines"; \
	device() { awk -v points=" $$3 " -v name=$$2 \
	  '$$1 == "#" && index(points, " " $$2 " ") && $$3 == name && (best == "" || $$10 + 0 < best + 0) { \
	    best = $$10; line = sprintf("%s, VDS %.1f mV, VDSsat %.1f mV", $$4, $$6, $$8) } END { print line }' \
	  $(MARGIN_RUN)/spec/margins/$$1/run.log 2>/dev/null; }; \
	\
	fails=0; touch $(MARGIN_LIST); \
	for corner in $(MARGIN_CORNERS); do \
	  for swing in 0 $(MARGIN_SWINGS); do \
	    for name in $(MARGIN_NAMES); do \
	      value=$$(worst $$corner $$name $$(points $$swing)); \
	      where="$$corner at $$(label $$swing), $$(title $$name)"; \
	      if [ -z "$$value" ]; then \
	        echo "- $$where: no result, fails the target" >> $(MARGIN_LIST); fails=$$((fails + 1)); \
	      elif below $$value 0; then \
	        echo "- $$where ($$(device $$corner $$name "$$(points $$swing)")): $$(printf '%.1f' $$value) mV, below zero, fails the target" >> $(MARGIN_LIST); \
	        fails=$$((fails + 1)); \
	      elif below $$value $(MARGIN_HEADROOM); then \
	        echo "- $$where ($$(device $$corner $$name "$$(points $$swing)")): $$(printf '%.1f' $$value) mV" >> $(MARGIN_LIST); \
	      fi; \
	    done; \
	  done; \
	  for swing in $(MARGIN_SWINGS); do \
	    for sign in p n; do \
	      target=$$((swing * 100)); [ $$sign = n ] && target=-$$target; \
	      value=$$(figure $$corner vod_$${sign}$${swing}_mv); \
	      if ! number "$$value"; then \
	        echo "- $$corner at $$target mV: no output figure, fails the target" >> $(MARGIN_LIST); \
	        fails=$$((fails + 1)); \
	      elif awk -v v="$$value" -v t=$$target \
	          'BEGIN { d = v - t; if (d < 0) d = -d; exit !(d > $(MARGIN_SWING_TOL) / 100 * (t < 0 ? -t : t)) }'; then \
	        echo "- $$corner at $$target mV: output $$value mV, fails the target" >> $(MARGIN_LIST); \
	        fails=$$((fails + 1)); \
	      fi; \
	    done; \
	  done; \
	done; \
	\
	{ \
	echo ".. Generated by make margins; rerun it rather than edit this file."; \
	echo; \
	echo "Stack margins of the first stage"; \
	echo "================================"; \
	echo; \
	echo "We take VDS minus VDSsat of every stack of the first stage in mV, the worse of its devices, from"; \
	echo "the operating points of the margins bench (benches/margins.sp) on the schematic, with the choppers"; \
	echo "static and the loop closed. The bridge is balanced, and then unbalanced by 24 mV and 26 mV either"; \
	echo "way, which puts 2.4 V (the specified full swing) and 2.6 V across the outputs. A swing column gives"; \
	echo "the worse of its two signs."; \
	echo; \
	echo "A margin below zero puts the device in triode and fails the target, as does a missing figure or an"; \
	echo "output more than $(MARGIN_SWING_TOL)% away from 100 times the bridge voltage. A margin below $(MARGIN_HEADROOM) mV is listed"; \
	echo "as a stack that needs more headroom, and does not fail the target."; \
	echo; \
	echo "Run on $$(date -u +%Y-%m-%d) at commit $$commit, five operating points a corner, $${cpu:-unknown}"; \
	echo "CPU-seconds: \`\`$(MARGIN_CMD)\`\`."; \
	echo; \
	for swing in 0 $(MARGIN_SWINGS); do \
	  if [ $$swing = 0 ]; then heading="Bridge balanced"; else heading="$$(label $$swing) differential output"; fi; \
	  echo "$$heading"; echo "$$heading" | sed 's/./-/g'; echo; \
	  echo ".. list-table::"; echo "   :header-rows: 1"; echo; \
	  echo "   * - Corner"; \
	  for name in $(MARGIN_NAMES); do echo "     - $$(title $$name)"; done; \
	  for corner in $(MARGIN_CORNERS); do \
	    echo "   * - $$corner"; \
	    for name in $(MARGIN_NAMES); do \
	      value=$$(worst $$corner $$name $$(points $$swing)); \
	      if [ -n "$$value" ]; then echo "     - $$(printf '%.1f' $$value)"; else echo "     - no result"; fi; \
	    done; \
	  done; \
	  echo; \
	done; \
	echo "Output reached"; \
	echo "--------------"; \
	echo; \
	echo "The differential output in mV at each swing's operating point."; \
	echo; \
	echo ".. list-table::"; echo "   :header-rows: 1"; echo; \
	echo "   * - Corner"; \
	for swing in $(MARGIN_SWINGS); do echo "     - +$$(label $$swing)"; echo "     - -$$(label $$swing)"; done; \
	for corner in $(MARGIN_CORNERS); do \
	  echo "   * - $$corner"; \
	  for swing in $(MARGIN_SWINGS); do \
	    for sign in p n; do \
	      value=$$(figure $$corner vod_$${sign}$${swing}_mv); \
	      if number "$$value"; then echo "     - $$(printf '%.1f' $$value)"; else echo "     - no result"; fi; \
	    done; \
	  done; \
	done; \
	echo; \
	echo "Misses"; \
	echo "------"; \
	echo; \
	if [ -s $(MARGIN_LIST) ]; then \
	  echo "Each stack below $(MARGIN_HEADROOM) mV with its worse device, and each missing figure or output off its swing:"; \
	  echo; cat $(MARGIN_LIST); echo; \
	  if [ $$fails -gt 0 ]; then echo "$$fails of them fail the target."; else echo "None of them fails the target."; fi; \
	else \
	  echo "None: every stack has at least $(MARGIN_HEADROOM) mV at every corner and swing."; \
	fi; \
	} > $(MARGIN_DOC); \
	echo "wrote $(MARGIN_DOC)"; \
	[ $$fails -eq 0 ] || { echo "margins: $$fails misses fail the target, listed in $(MARGIN_DOC)"; exit 1; }

# CROSSINGS OF THE SPECIFIED RANGES
# Kept out of CI: each block's shortest bench once at the crossings that no locked corner holds.
# The table is written even when runs fail or rows miss, and then the target fails.
CROSS_CONFIG := crossings/crossings.toml
CROSS_RUN := build/signoff/crossings
CROSS_CMD := signoff sim $(CROSS_CONFIG) ls startup offset margins loop gain -j 2 --out $(CROSS_RUN)

.PHONY: crossings
crossings: deps
	@mkdir -p build
	rm -rf $(CROSS_RUN) build/crossings.time
	-/usr/bin/time -f "%U %S" -o build/crossings.time $(CROSS_CMD)
	$(PYTHON) -m crossings.table $(CROSS_CONFIG) $(CROSS_RUN) --time build/crossings.time \
		--command "$(CROSS_CMD)" --out doc/crossings.rst

# DATASHEET
# Reads the runs that make test leaves in build/signoff; DATASHEET_RUN names them in the datasheet.
DATASHEET_RUN ?= the sign-off runs in build/signoff of commit $(shell git rev-parse --short HEAD)

.PHONY: datasheet
datasheet: deps
	$(PYTHON) tools/datasheet.py --name "$(DATASHEET_RUN)"

# LONG MODEL RECORDS
# Linearity over the input range and the output spectrum, on the model with the tt parameters of the
# model bench in build/signoff; the spectrum's raw offset is the tt sigma of the offset row.
MODEL_VOS_UV ?= 460

.PHONY: model-records
model-records: deps
	$(PYTHON) tools/model_records.py --vos-uv $(MODEL_VOS_UV) --name "$(DATASHEET_RUN)"

# RAW OFFSET OVER 100 SEEDS
# Kept out of CI for its CPU time. The record's sigma goes to benches/offset_sigma.sp, from which the
# ripple row takes its three-sigma offset, so a change that moves the offset must rerun this.
OFFSET_SAMPLES := 100
OFFSET_RUN := build/signoff/offset100
OFFSET_CMD := signoff sim signoff/tafbridge.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j 4 --out $(OFFSET_RUN)

.PHONY: offset100
offset100: $(SEQ) $(GDS) $(DIV_GDS) deps
	@mkdir -p build
	/usr/bin/time -f "%U %S" -o build/offset100.time $(OFFSET_CMD)
	@commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- cells benches layout budget signoff || commit="$$commit with uncommitted changes"; \
	$(PYTHON) tools/offset_record.py $(OFFSET_RUN) --samples $(OFFSET_SAMPLES) --commit "$$commit" \
		--command "$(OFFSET_CMD)" --time build/offset100.time --out doc/offset100.rst --param benches/offset_sigma.sp

# CHOPPER FIGURES OVER 100 SEEDS
# Kept out of CI for its CPU time. The record is written even when runs fail, and lists each one by
# seed; the target then fails.
N ?= 4
CHOP_SAMPLES := 100
CHOP_CORNERS := ff_cold ss_hot
CHOP_RUN := build/signoff/chop100
CHOP_CMD := signoff sim signoff/tafbridge.toml chop --corner $(shell echo $(CHOP_CORNERS) | tr ' ' ',') \
	--samples $(CHOP_SAMPLES) -j $(N) --out $(CHOP_RUN)

.PHONY: chop100
chop100: $(SEQ) $(GDS) $(DIV_GDS) deps
	@mkdir -p build
	rm -f build/chop100.time
	-/usr/bin/time -f "%U %S" -o build/chop100.time $(CHOP_CMD)
	@commit=$$(git rev-parse --short HEAD); \
	[ -z "$$(git status --porcelain -- cells benches layout budget signoff meas)" ] || commit="$$commit with uncommitted changes"; \
	$(PYTHON) tools/chop_record.py $(CHOP_RUN) --corners $(CHOP_CORNERS) --samples $(CHOP_SAMPLES) \
		--commit "$$commit" --command "$(CHOP_CMD)" --time build/chop100.time --out doc/chop100.rst
