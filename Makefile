# ---------------------------------------------------------------------------
# Makefile   build, test and sign-off targets
# ---------------------------------------------------------------------------
SHELL    := /bin/bash

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    := build

SEQ_RTL  := rtl/sequencer.sv
SEQ_TOP  := viomonitor_sequencer
YOSYS    ?= yosys
KIT_HD   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DEFAULT_GOAL := all
.PHONY: all sequencer sequencer-cells sequencer-test convert crossings mismatch-corners test clean

# A deck needs the compiled sequencer, and the power deck its cell netlist.
all: $(BUILD)/sequencer.vvp $(BUILD)/sequencer_cells.sp

# ---------------------------------------------------------------------------
# Python packages
# ---------------------------------------------------------------------------
# pip keeps no cache and skips its root warning, so an empty HOME works.
$(BUILD)/python.stamp: requirements.txt | $(BUILD)
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------
# ngspice's d_cosim runs this compiled design in Icarus's libvvp.
sequencer: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: $(SEQ_RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $(SEQ_TOP) -o $@ $(SEQ_RTL)

# The power bench simulates the synthesised sequencer as the kit's cells at
# transistor level on VDDD.
sequencer-cells: $(BUILD)/sequencer_cells.sp

$(BUILD)/sequencer_cells.json: $(SEQ_RTL) flow/sequencer_cells.tcl | $(BUILD)
	@test -n "$(PDK_ROOT)" || { echo "sequencer-cells: PDK_ROOT is not set"; exit 1; }
	OUT=$@ $(YOSYS) -q -l $(BUILD)/sequencer_cells.log -c flow/sequencer_cells.tcl > /dev/null

$(BUILD)/sequencer_cells.sp: $(BUILD)/sequencer_cells.json viomonitor/cell_netlist.py
	@test -n "$(PDK_ROOT)" || { echo "sequencer-cells: PDK_ROOT is not set"; exit 1; }
	$(PYTHON) -m viomonitor.cell_netlist $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# The self-checking bench feeds the sequencer the model's decisions and
# checks its codes against the model's, and the reset test looks for unknown
# outputs. It passes only with at least 100 checks, no failure and no unknown.
sequencer-test: $(BUILD)/python.stamp
	$(PYTHON) -m viomonitor.sequencer_bench --out $(BUILD)/sequencer-test | tee $(BUILD)/sequencer-test.log
	@awk '/^checks = /{c=$$3} /^failures = /{f=$$3} /^unknown_outputs = /{u=$$3} \
	    END{exit !(c >= 100 && f == "0" && u == "0")}' $(BUILD)/sequencer-test.log \
	    || { echo "sequencer-test: FAILED"; exit 1; }

# ---------------------------------------------------------------------------
# Whole converter at tt
# ---------------------------------------------------------------------------
# signoff sim prints only the figures, so the code table that the static
# bench's post step wrote is printed from its log.
convert: $(BUILD)/python.stamp $(BUILD)/sequencer.vvp
	@status=0; \
	$(SIGNOFF) sim signoff/viomonitor.toml static --corner tt --out $(BUILD)/convert || status=$$?; \
	cat $(BUILD)/convert/spec/static/*/post.log || { echo "convert: no code table"; status=1; }; \
	exit $$status

# ---------------------------------------------------------------------------
# Crossings of the specification's ranges
# ---------------------------------------------------------------------------
# Each block's shortest bench at every crossing, and the benches that hold
# the sequencer with VDDA and VDDD at opposite ends. signoff sim judges every
# row, and both of its tables are printed, misses too. Not part of CI.
CROSSINGS_CONFIG := signoff/crossings/viomonitor_crossings.toml
CROSSINGS        := ss_cold_high_supply,ff_hot_low_supply,tt_passives_high,tt_passives_low,sf,fs,ss_hot,ff_cold
CROSSING_BENCHES := conveyor_loop bias_loop bias_settling sh_tracking comparator stage_swing slice_op gain powerdown
SUPPLY_CROSSINGS := vdda_low_vddd_high,vdda_high_vddd_low
SUPPLY_BENCHES   := powerdown wake
CROSSING_CORES   ?= 8

crossings: $(BUILD)/python.stamp $(BUILD)/sequencer.vvp
	@status=0; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    -j $(CROSSING_CORES) --out $(BUILD)/crossings/blocks > $(BUILD)/crossings-blocks.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(SUPPLY_BENCHES) --corner $(SUPPLY_CROSSINGS) \
	    -j $(CROSSING_CORES) --out $(BUILD)/crossings/supplies > $(BUILD)/crossings-supplies.log 2>&1 || status=1; \
	for part in blocks supplies; do \
	    echo "crossings: $$part ($(BUILD)/crossings-$$part.log)"; \
	    cat $(BUILD)/crossings/$$part/spec/table.md || status=1; \
	    cat $(BUILD)/crossings/$$part/spec/values.csv || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Mismatch samples at the slow and fast corners
# ---------------------------------------------------------------------------
# The model bench's 40 samples at ss_cold and ff_hot, each with transient and
# small-signal runs. The transient part runs on its own copy of the bias,
# sender and receiver cells, which draws its own mismatch, so its dynamic
# terms do not carry the draw of the sample's operating part, and the DNL
# that this target gives is not the circuit's. Not part of CI: a sample
# takes about 2 minutes of one core.
MISMATCH_CORES ?= 8

mismatch-corners: $(BUILD)/python.stamp
	@status=0; \
	VIOMONITOR_SAMPLE_DYNAMICS=1 $(SIGNOFF) sim signoff/viomonitor.toml model --corner ss_cold,ff_hot \
	    --samples 40 -j $(MISMATCH_CORES) --out $(BUILD)/mismatch-corners \
	    > $(BUILD)/mismatch-corners.log 2>&1 || status=1; \
	cat $(BUILD)/mismatch-corners.log; \
	cat $(BUILD)/mismatch-corners/spec/table.md || status=1; \
	echo "mismatch-corners: SNDR of each sample"; \
	grep -H "^sndr_db" $(BUILD)/mismatch-corners/spec/model/*_sample_*/command.log || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
# Every step runs after a failed one, so one log shows them all. pytest exits
# 5 when it collects no test, and that counts as a failure like any non-zero
# exit. SIGNOFF OPEN exits 0 and passes, FAIL and ERROR do not.
test: $(BUILD)/python.stamp $(BUILD)/sequencer.vvp $(BUILD)/sequencer_cells.sp
	@set -o pipefail; passed=0; failed=0; \
	echo "test: pytest"; \
	if $(PYTHON) -m pytest -q tests; then passed=$$((passed+1)); \
	else failed=$$((failed+1)); echo "test: pytest FAILED"; fi; \
	\
	echo "test: sequencer-test"; \
	if $(MAKE) --no-print-directory sequencer-test; then passed=$$((passed+1)); \
	else failed=$$((failed+1)); echo "test: sequencer-test FAILED"; fi; \
	\
	if [ -z "$(CONFIGS)" ]; then \
	    failed=$$((failed+1)); echo "test: no signoff configuration in signoff/"; fi; \
	for config in $(CONFIGS); do \
	    log=$(BUILD)/signoff-$$(basename $$config .toml).log; \
	    echo "test: signoff run $$config"; \
	    if $(SIGNOFF) run $$config 2>&1 | tee $$log; then passed=$$((passed+1)); \
	    else failed=$$((failed+1)); echo "test: signoff run $$config FAILED (log in $$log)"; fi; \
	done; \
	\
	if [ -f signoff/pending ]; then echo "test: signoff/pending"; cat signoff/pending; fi; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
