PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/perlow_seq.sv
VVP := build/rtl/perlow_seq.vvp
BURST_DIR := build/signoff/perlow.sim.top/spec/top/tt

.PHONY: all main check deps rtl logic layout signoff test figures datasheet-plots pending crossings fresh flow records clean

all: main

# SET-UP
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib pytest

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s perlow_seq -o $@ $(RTL)

# LOGIC
# The sequencer's self-checking bench and reset test in Icarus, as signoff runs them
logic:
	$(PYTHON) benches/logic.py

# LAYOUT
# The drawn core, from the kit's PCells; signoff/perlow_core.toml reads it
layout: build/gds/perlow_core.gds

build/gds/perlow_core.gds: layout/perlow_core.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -n sg13g2 -zz -r layout/perlow_core.py -rd out=$@

# MAIN JOB
# The whole circuit with its sequencer at the typical corner, and the burst plot
main: deps rtl
	$(SIGNOFF) sim signoff/perlow.toml top --corner tt
	@mkdir -p build/plots
	$(PYTHON) scripts/plot_burst.py $(BURST_DIR)/burst.txt build/plots/burst.png
	@echo "plot: build/plots/burst.png"

# CI CHECK
check: deps rtl pending test signoff

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps rtl layout
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# CROSSINGS
# The block benches once at the corners beyond the locked three, outside CI; results in doc/crossings.md
crossings: deps rtl layout
	$(PYTHON) benches/crossings/crossings.py

# FRESH DRAWS
# A bench's sampled rows on a new mismatch draw, outside CI: make fresh BENCH=trim CORNER=ff_hot SEED=101
# (20 samples, two simulations at a time; figures in build/fresh/BENCH_CORNER_SEED); AT=vdd=3.0
# runs it at that parameter instead of the rows' own (folder BENCH_CORNER_SEED_vdd=3.0)
BENCH ?= trim
CORNER ?= tt
SEED ?= 101
SAMPLES ?= 20
JOBS ?= 2
AT ?=
fresh: deps rtl layout
	$(SIGNOFF) sim signoff/perlow.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) \
		$(if $(AT),--at $(AT)) --out build/fresh/$(BENCH)_$(CORNER)_$(SEED)$(if $(AT),_$(AT))

# FLOW
# The sequencer through the kit's stock OpenROAD flow ($FLOW_HOME), by hand into build/flow;
# sign-off runs the same script as signoff/perlow.toml's bench 'flow'
flow:
	$(PYTHON) flow/run_flow.py build/flow

# RECORDS
# Bursts at 1 and 10 Hz over seconds on the Verilog-A model, its parameters taken by the bench
# model at each corner; writes doc/records.md and doc/records.png (generated: do not edit)
RECORDS_DIR := build/records
records: deps rtl layout
	@mkdir -p $(RECORDS_DIR)
	@set -e; for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/perlow.toml model --corner $$corner --out $(RECORDS_DIR)/params_$$corner; done
	$(PYTHON) benches/records.py $(RECORDS_DIR) doc/records.md doc/records.png

figures: main
	cp build/plots/burst.png doc/burst.png

# DATASHEET PLOTS
# The datasheet's main curves from simulations of this tree, outside CI (28 CPU-minutes, 18
# minutes at two simulations at a time, at 6224bdd): doc/loadstep.png (tt, ss_cold, ff_hot),
# doc/loop.png (tt, 1 and 20 uA), doc/noise.png (tt), doc/trim.png (tt, 10 mismatch samples) and
# doc/wake.png (tt, the top bench's burst). Runs in build/datasheet/NAME, each with the command
# that made it in command.txt; every plot names its commit (marked -dirty when tracked files other
# than the plots differ from it).
DATASHEET := build/datasheet
DATASHEET_loadstep := loadstep --corner tt,ss_cold,ff_hot --samples 0
DATASHEET_loop := loop --corner tt --at iload=1u,20u --samples 0
DATASHEET_noise := noise --corner tt --samples 0
DATASHEET_trim := trim --corner tt --samples 10
DATASHEET_top := top --corner tt --samples 0
# one run into build/datasheet/NAME, then the command that made it
datasheet_run = $(SIGNOFF) sim signoff/perlow.toml $(DATASHEET_$(1)) -j 2 --out $(DATASHEET)/$(1) && \
	echo "signoff sim signoff/perlow.toml $(DATASHEET_$(1))" > $(DATASHEET)/$(1)/command.txt

datasheet-plots: deps rtl layout
	@mkdir -p $(DATASHEET)
	@commit=$$(git rev-parse --short HEAD) && \
	if [ -n "$$(git status --porcelain --untracked-files=no -- . ':!doc/*.png')" ]; then commit=$$commit-dirty; fi && \
	echo $$commit > $(DATASHEET)/commit.txt && echo "commit: $$commit"
	$(call datasheet_run,loadstep)
	$(call datasheet_run,loop)
	$(call datasheet_run,noise)
	$(call datasheet_run,trim)
	$(call datasheet_run,top)
	$(PYTHON) scripts/plot_datasheet.py --runs $(DATASHEET) --out doc --commit $$(cat $(DATASHEET)/commit.txt)

clean:
	rm -rf build
