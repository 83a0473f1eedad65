# pelosc build and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= top
# nproc would follow OMP_NUM_THREADS, which CI sets to 1 for ngspice
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)
CORNER ?= tt

.PHONY: all test unit signoff main sim gmid decks layout extraction plot plots rtl-figures \
	crossings crossings-table clean

all: decks layout extraction cosim

include mk/rtl.mk
include mk/flow.mk

# Generated decks
# The trim bench writes its two decks into each run. These copies are for reading only.
TRIM_DECKS := build/decks/trim_high.sp build/decks/trim_low.sp

decks: $(TRIM_DECKS)

$(TRIM_DECKS) &: benches/make_trim.py benches/lengths.spice benches/step.spice
	$(PYTHON) benches/make_trim.py build/decks

# Core layout
# The picture is committed, so it is remade only on request.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/pelosc_core.gds

build/gds/pelosc_core.gds: layout/pelosc_core.py
	$(PYTHON) layout/pelosc_core.py --out $@

# Core extraction with merged fingers
# Clearing core_netlist makes signoff extract write Magic's own netlist in place of this one.
extraction: build/merged/pelosc_core.spice

build/merged/pelosc_core.spice: build/gds/pelosc_core.gds circuits/pelosc_core.spice layout/merge_fingers.py
	signoff extract signoff/pelosc.toml pelosc_core -D core_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/pelosc_core.spice --out $@

plot: build/gds/pelosc_core.gds
	$(KLAYOUT_PYTHON) layout/plot_core.py $< doc/pelosc_core.png

# Datasheet plots
# RUN may list several folders, such as those of single benches run with signoff sim --out.
# RUN_NAME names the run on each plot by its commit, for example "CI run of commit 1234abc".
plots:
	@test -n "$(RUN_NAME)" || { echo "plots: set RUN_NAME to the run's commit"; exit 1; }
	$(PYTHON) doc/plots.py $(or $(RUN),build/signoff/pelosc) --run-name "$(RUN_NAME)"

# Device tables
gmid:
	$(PYTHON) benches/gmid/sweep.py --jobs 2

# Whole-circuit bench at one corner
main: all
	signoff sim signoff/pelosc.toml top --corner $(CORNER)

# Any bench at one corner
sim: all
	signoff sim signoff/pelosc.toml $(BENCH) --corner $(CORNER)

# Figures of the logic benches, for the signoff command bench
# The benches' progress goes to their logs, so only the two figures are printed.
rtl-figures:
	@mkdir -p $(RTL_BUILD)
	@echo "running the logic bench and the reset test"
	@$(MAKE) -s rtl-bench rtl-reset > $(RTL_BUILD)/figures.log 2>&1 || \
	  { tail -20 $(RTL_BUILD)/figures.log; exit 1; }
	@grep -E '^failures = [0-9]+$$' $(RTL_BUILD)/freq_meter_tb.log
	@grep -E '^unknown_outputs = [0-9]+$$' $(RTL_BUILD)/freq_meter_reset_tb.log

# Own tests, then signoff on every configuration
unit:
	$(PYTHON) -m pytest -q tests

test: all unit rtl-lint cosim-check signoff

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

# Shortest benches at the crossings of the specification's ranges, outside CI
# osc runs every analog block, startup the enable and the restart, top the divider and the test
# logic.
CROSSING_CONFIG ?= crossings/pelosc_crossings.toml
CROSSING_BENCHES ?= osc startup top
CROSSING_JOBS ?= 2

crossings: all
	@status=0; \
	$(PYTHON) crossings/run_crossings.py $(CROSSING_CONFIG) $(CROSSING_BENCHES) \
	  --jobs $(CROSSING_JOBS) || status=1; \
	$(PYTHON) crossings/write_table.py || status=1; \
	exit $$status

# Table of the last crossing runs
crossings-table:
	$(PYTHON) crossings/write_table.py

clean:
	rm -rf build
