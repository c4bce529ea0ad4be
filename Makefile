# viomonitor build and test targets.
#
#   make                  build/sequencer.vvp, the sequencer for ngspice's d_cosim
#   make sequencer-test   the sequencer's Icarus benches
#   make clean            remove build/

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build

SEQ_RTL  := rtl/sequencer.sv
SEQ_TOP  := viomonitor_sequencer

.PHONY: sequencer sequencer-test clean

# d_cosim with simulation="ivlng" loads ngspice's ivlng shared library, which
# runs this compiled design in Icarus's libvvp (see benches/sequencer_cosim.inc).
sequencer: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: $(SEQ_RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $(SEQ_TOP) -o $@ $(SEQ_RTL)

$(BUILD)/sequencer_tb.vvp: $(SEQ_RTL) verification/sequencer_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s sequencer_tb -o $@ $^

$(BUILD)/reset_test.vvp: $(SEQ_RTL) verification/reset_test.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s reset_test -o $@ $^

# Runs both benches and passes only if the self-checking bench made at least
# 100 checks with no failure and no output was ever unknown.
sequencer-test: $(BUILD)/sequencer_tb.vvp $(BUILD)/reset_test.vvp
	$(VVP) -n $(BUILD)/sequencer_tb.vvp | tee $(BUILD)/sequencer_tb.log
	$(VVP) -n $(BUILD)/reset_test.vvp | tee $(BUILD)/reset_test.log
	@passed=0; failed=0; \
	if awk '/^checks = /{c=$$3} /^failures = /{f=$$3} END{exit !(c >= 100 && f == "0")}' \
	    $(BUILD)/sequencer_tb.log; then passed=$$((passed+1)); \
	else failed=$$((failed+1)); echo "sequencer_tb: FAILED"; fi; \
	if awk '/^unknown_outputs = /{u=$$3} END{exit !(u == "0")}' \
	    $(BUILD)/reset_test.log; then passed=$$((passed+1)); \
	else failed=$$((failed+1)); echo "reset_test: FAILED"; fi; \
	echo "sequencer-test: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
