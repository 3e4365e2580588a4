RTL := rtl/coqslope_ctrl.sv rtl/coqslope_ctrl_cosim.sv
LOGIC := build/logic
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all build layout logic-bench test clean sim check

all: build

# CO-SIMULATION LIBRARY
# vlnggen names its output after the first argument ending in .v, so the
# wrapper goes in through a link with that suffix.
build: $(LOGIC)/coqslope_ctrl_cosim.so

$(LOGIC)/coqslope_ctrl_cosim.so: $(RTL)
	rm -rf $(LOGIC)/cosim
	mkdir -p $(LOGIC)/cosim
	ln -s ../../../rtl/coqslope_ctrl_cosim.sv $(LOGIC)/cosim/coqslope_ctrl_cosim.v
	cd $(LOGIC)/cosim && ngspice vlnggen -- -Wall -j 1 --top-module coqslope_ctrl_cosim \
		../../../rtl/coqslope_ctrl.sv coqslope_ctrl_cosim.v > vlnggen.log 2>&1
	test -f $(LOGIC)/cosim/coqslope_ctrl_cosim.so || { cat $(LOGIC)/cosim/vlnggen.log >&2; exit 1; }
	cp $(LOGIC)/cosim/coqslope_ctrl_cosim.so $@

# LAYOUT
# Each drawn block is one klayout.db script, which writes its GDS and renders
# the PNG in doc/.
PYTHON_EXE ?= python3
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(filter-out layout/devices.py,$(wildcard layout/*.py)))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/devices.py
	$(PYTHON_EXE) $<

# LOGIC BENCH
# Verilator prints its own line on $finish, so only the result line is
# passed to stdout.
$(LOGIC)/bench/Vtb: $(RTL) tb/tb.sv tb/analog_model.sv
	rm -rf $(LOGIC)/bench
	mkdir -p $(LOGIC)/bench
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY -j 1 --timescale 1ns/1ps --top-module tb \
		--Mdir $(LOGIC)/bench -o Vtb rtl/coqslope_ctrl.sv tb/analog_model.sv tb/tb.sv \
		> $(LOGIC)/bench/build.log 2>&1 || { cat $(LOGIC)/bench/build.log >&2; exit 1; }

logic-bench: $(LOGIC)/bench/Vtb
	$(LOGIC)/bench/Vtb +verilator+seed+1 > $(LOGIC)/bench/run.log
	grep '^failures = ' $(LOGIC)/bench/run.log

# MEASUREMENT TESTS
test:
	python3 -m pytest -q tests

clean:
	rm -rf $(LOGIC) build/layout

# MAIN JOB
# One conversion at 5 uA at the typical corner, without the mismatch samples.
sim: build layout
	signoff sim signoff/coqslope.toml conv --corner tt --at iin=5u --samples 0

# CI
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every configuration runs even after one fails, so that one CI run shows them all. The
# figures not met yet are printed first.
check: build test layout
	@echo "signoff/pending:"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# MISMATCH RUN
# 100 samples of one conversion at 5 uA at the typical corner, on a seed other than
# CI's. The log and the per-sample values are the record, kept even when the row fails.
MISMATCH_OUT ?= build/signoff/coqslope-mismatch

.PHONY: mismatch

mismatch: build layout
	signoff sim runs/mismatch.toml conv --corner tt --at iin=5u --samples 100 --seed 7 -j 2 \
		--out $(MISMATCH_OUT) | tee runs/mismatch.log; status=$$?; \
		cp $(MISMATCH_OUT)/spec/values.csv runs/mismatch.values.csv || status=1; \
		exit $$status

# BLOCK MISMATCH RUNS
# The current path at 5 uA with ocb2 and mirror4 extracted and as schematics. Extraction
# renumbers their devices, so the same seed draws them anew. The hold pin stays at the
# deck's 0.35 V, so the rows at the ends of its range add no runs. The second run goes
# ahead when the first misses its row.
MISMATCH_SAMPLES ?= 100
MISMATCH_JOBS ?= 2
MISMATCH_PATH_OUT ?= build/signoff/coqslope-mismatch-path

.PHONY: mismatch-path

mismatch-path: build layout
	status=0; \
	signoff sim runs/mismatch.toml path_dc --corner tt --at vhold=0.35 --samples $(MISMATCH_SAMPLES) --seed 7 -j $(MISMATCH_JOBS) \
		--out $(MISMATCH_PATH_OUT)/extracted | tee runs/mismatch_path_extracted.log || status=1; \
	signoff sim runs/mismatch.toml path_dc --corner tt --at vhold=0.35 --samples $(MISMATCH_SAMPLES) --seed 7 -j $(MISMATCH_JOBS) \
		--schematic --out $(MISMATCH_PATH_OUT)/schematic | tee runs/mismatch_path_schematic.log || status=1; \
	exit $$status

# The rundown ratio and the level after reset take about a second a sample. The
# threshold bench takes nearly two minutes a sample and is left to its 30-sample line.
MISMATCH_BLOCKS_OUT ?= build/signoff/coqslope-mismatch-blocks

.PHONY: mismatch-blocks

mismatch-blocks: build layout
	signoff sim runs/mismatch.toml rundown_ratio opamp_offset --corner tt --samples $(MISMATCH_SAMPLES) \
		--seed 7 -j 2 --out $(MISMATCH_BLOCKS_OUT) | tee runs/mismatch_blocks.log

# LONG RUNS
# Runs too long for CI, at every corner; each log under runs/ is the record.
LONG_RUNS := wake3 overrange clock_stopped

.PHONY: long $(LONG_RUNS)

long: $(LONG_RUNS)

$(LONG_RUNS): build layout
	signoff sim runs/long.toml $@ --samples 0 -j 2 | tee runs/$@.log

# CROSSINGS
# The shortest bench of each block once at the crossings of the specification's
# ranges that the locked corners leave out, then the wake-up at low input at the
# locked corners and at the two hot, low-supply crossings where the front end
# recovers slowest. Every row is judged and printed, and a miss is recorded in the
# log rather than stopping the run.
CROSSING_CORNERS := ff_cold_hv,ss_hot_lv,ss_cold_lowrc,ff_hot_highrc,sf_cold_hv,sf_hot_lv,fs_cold_hv,fs_hot_lv
CROSSING_BENCHES := fe_rin ocb_loop path_dc opamp_loop opamp_offset rundown_ratio comp_threshold pd
CROSSING_WAKE_CORNERS := tt,ss_cold,ff_hot,ss_cold_hv,ff_hot_lv,ss_hot_lv,tt_hot_lv
CROSSINGS_OUT ?= build/signoff/coqslope-crossings

.PHONY: crossings

crossings: build layout
	( status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim runs/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 3 \
			--out $(CROSSINGS_OUT)/$$bench || status=1; \
		cat $(CROSSINGS_OUT)/$$bench/spec/table.md || status=1; \
	done; \
	signoff sim runs/crossings.toml wake --corner $(CROSSING_WAKE_CORNERS) --at iin=0,0.5u --samples 0 -j 4 \
		--out $(CROSSINGS_OUT)/wake || status=1; \
	cat $(CROSSINGS_OUT)/wake/spec/table.md || status=1; \
	exit $$status ) 2>&1 | tee runs/crossings.log; status=$$?; \
	echo "row,where,value,unit,netlist" > runs/crossings.values.csv; \
	for bench in $(CROSSING_BENCHES) wake; do \
		tail -n +2 $(CROSSINGS_OUT)/$$bench/spec/values.csv >> runs/crossings.values.csv || status=1; \
	done; exit $$status

# TRANSIENT SETTINGS
# Conversions and wake-ups at the locked corners under each transient setting, beside
# a reference at reltol 1e-4 with trtol held at 1. The table of codes, counts and run
# times closes the log, and a run that fails is listed there rather than stopping the rest.
SETTINGS_CORNERS := tt,ss_cold,ff_hot,ss_cold_hv,ff_hot_lv
SETTINGS_OUT ?= build/signoff/settings
SETTINGS_CONV := conv --at iin=2.5u,5u,9u --samples 0 -j 3
SETTINGS_WAKE := wake --corner $(SETTINGS_CORNERS) --at iin=2.5u,9u --samples 0 -j 3

.PHONY: settings

settings: build layout
	( status=0; \
	signoff sim runs/settings_ref.toml $(SETTINGS_CONV) --corner $(SETTINGS_CORNERS) --at xtrtol=1 --at klu=0 \
		--out $(SETTINGS_OUT)/reference/conv || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_CONV) --corner $(SETTINGS_CORNERS) --at xtrtol=1 --at klu=0 \
		--out $(SETTINGS_OUT)/xtrtol1/conv || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_CONV) --corner $(SETTINGS_CORNERS) --at xtrtol=7 --at klu=0 \
		--out $(SETTINGS_OUT)/xtrtol7/conv || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_CONV) --corner tt --at xtrtol=1 --at klu=1 \
		--out $(SETTINGS_OUT)/xtrtol1_klu/conv || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_CONV) --corner tt --at xtrtol=7 --at klu=1 \
		--out $(SETTINGS_OUT)/xtrtol7_klu/conv || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_CONV) --corner $(SETTINGS_CORNERS) --at xtrtol=3 --at klu=0 \
		--out $(SETTINGS_OUT)/xtrtol3/conv || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_CONV) --corner $(SETTINGS_CORNERS) --at xtrtol=3 --at klu=1 \
		--out $(SETTINGS_OUT)/xtrtol3_klu/conv || status=1; \
	signoff sim runs/settings_ref.toml $(SETTINGS_WAKE) --at xtrtol=1 --at klu=0 \
		--out $(SETTINGS_OUT)/reference/wake || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_WAKE) --at xtrtol=1 --at klu=0 \
		--out $(SETTINGS_OUT)/xtrtol1/wake || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_WAKE) --at xtrtol=7 --at klu=0 \
		--out $(SETTINGS_OUT)/xtrtol7/wake || status=1; \
	signoff sim runs/settings.toml $(SETTINGS_WAKE) --at xtrtol=3 --at klu=0 \
		--out $(SETTINGS_OUT)/xtrtol3/wake || status=1; \
	python3 -m coqslope.settings_table $(SETTINGS_OUT) || status=1; \
	exit $$status ) 2>&1 | tee runs/settings.log

# DATASHEET PLOTS
# The figures of the datasheet, from one configuration's signoff output. The model's
# figures need its bench, so PLOT_FIGURES can name a subset (rin, wake, model).
PLOT_DIR ?= build/signoff/coqslope
PLOT_COMMIT ?= $(shell git rev-parse --short HEAD 2>/dev/null)
PLOT_FIGURES ?= rin,wake,model

.PHONY: plots

plots:
	python3 -m coqslope.plots $(PLOT_DIR) --figures $(PLOT_FIGURES) $(if $(PLOT_COMMIT),--commit $(PLOT_COMMIT))

# RESET TEST
# Icarus runs every reset sequence on its own copy of the RTL, and only the
# figure goes to stdout.
RESET := $(LOGIC)/reset

.PHONY: reset-test

$(RESET)/reset_test.vvp: rtl/coqslope_ctrl.sv tb/reset_test.sv
	rm -rf $(RESET)
	mkdir -p $(RESET)
	iverilog -g2012 -Wall -s reset_test -o $@ rtl/coqslope_ctrl.sv tb/reset_test.sv \
		> $(RESET)/build.log 2>&1 || { cat $(RESET)/build.log >&2; exit 1; }

reset-test: $(RESET)/reset_test.vvp
	vvp -n $< > $(RESET)/run.log
	grep '^unknown_outputs = ' $(RESET)/run.log

# LOGIC FLOW
# The stock OpenROAD flow on two cores, then OpenSTA at each corner. Results,
# logs and reports stay under build/flow.
.PHONY: flow flow-image

flow:
	flow/run.sh

flow-image:
	$(PYTHON_EXE) flow/image.py build/flow/results/sky130hd/coqslope_ctrl/base/6_final.gds doc/layout_ctrl.png
