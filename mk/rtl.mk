# Test-mode logic benches, lint and co-simulation library

ifndef RTL_MK_INCLUDED
RTL_MK_INCLUDED := 1

ifeq ($(wildcard rtl/freq_meter.sv),)
$(error mk/rtl.mk must be used from the project root)
endif

# Keep the default goal of an including Makefile
rtl_saved_goal := $(.DEFAULT_GOAL)

RTL_BUILD := build/rtl
RTL_SOURCE := rtl/freq_meter.sv
RTL_COSIM := $(RTL_BUILD)/freq_meter_cosim.so
RTL_IVERILOG_FLAGS := -g2012 -Wall

.PHONY: rtl rtl-bench rtl-reset rtl-lint cosim cosim-check

rtl: rtl-lint rtl-bench rtl-reset cosim-check

$(RTL_BUILD):
	mkdir -p $@

# Icarus benches
$(RTL_BUILD)/freq_meter_tb.vvp: $(RTL_SOURCE) tb/freq_meter_tb.sv | $(RTL_BUILD)
	iverilog $(RTL_IVERILOG_FLAGS) -o $@ $^

$(RTL_BUILD)/freq_meter_reset_tb.vvp: $(RTL_SOURCE) tb/freq_meter_reset_tb.sv | $(RTL_BUILD)
	iverilog $(RTL_IVERILOG_FLAGS) -o $@ $^

# A bench that stops early prints no figure, so a missing figure fails the target
rtl-bench: $(RTL_BUILD)/freq_meter_tb.vvp
	rm -f $(RTL_BUILD)/freq_meter_tb.log
	vvp -n -l $(RTL_BUILD)/freq_meter_tb.log $<
	@grep -q '^failures = [0-9][0-9]*$$' $(RTL_BUILD)/freq_meter_tb.log || \
	  { echo "rtl-bench: the bench did not finish"; exit 1; }

rtl-reset: $(RTL_BUILD)/freq_meter_reset_tb.vvp
	rm -f $(RTL_BUILD)/freq_meter_reset_tb.log
	vvp -n -l $(RTL_BUILD)/freq_meter_reset_tb.log $<
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' $(RTL_BUILD)/freq_meter_reset_tb.log || \
	  { echo "rtl-reset: the reset test did not finish"; exit 1; }

# Synthesis and lint
rtl-lint: | $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/freq_meter_synth.log \
	  -p 'read_slang $(RTL_SOURCE); synth -top freq_meter; check -assert; tee -q -o $(RTL_BUILD)/freq_meter_stat.txt stat'
	@cells=$$(awk '$$2 == "cells" { print $$1; exit }' $(RTL_BUILD)/freq_meter_stat.txt); \
	  test -n "$$cells" || { echo "rtl-lint: no cell count in the synthesis report"; exit 1; }; \
	  echo "freq_meter: $$cells cells after synth"
	verilator --lint-only -Wall --top-module freq_meter $(RTL_SOURCE)

# Co-simulation library for d_cosim
# vlnggen names its output after the first .v file it is given and reports
# failure only in its log, so the wrapper is copied in as a .v file and the
# library is checked for afterwards.
cosim: $(RTL_COSIM)

$(RTL_COSIM): $(RTL_SOURCE) tb/freq_meter_cosim.sv | $(RTL_BUILD)
	rm -rf $@ $(RTL_BUILD)/cosim
	mkdir -p $(RTL_BUILD)/cosim
	cp tb/freq_meter_cosim.sv $(RTL_BUILD)/cosim/freq_meter_cosim.v
	cd $(RTL_BUILD)/cosim && ngspice vlnggen -- --top-module freq_meter_cosim \
	  freq_meter_cosim.v $(abspath $(RTL_SOURCE))
	test -f $(RTL_BUILD)/cosim/freq_meter_cosim.so
	cp $(RTL_BUILD)/cosim/freq_meter_cosim.so $@

cosim-check: $(RTL_COSIM)
	OMP_NUM_THREADS=1 ngspice -b tb/cosim_check.cir

ifeq ($(rtl_saved_goal),)
ifeq ($(firstword $(MAKEFILE_LIST)),$(lastword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := rtl
else
.DEFAULT_GOAL :=
endif
else
.DEFAULT_GOAL := $(rtl_saved_goal)
endif

endif
