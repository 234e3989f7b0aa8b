# Awaro build, simulation and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
CELL_NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# A whole-macro run holds about 3.2 GB, so parallel runs are bounded by memory
RUN_GB := 3.5
JOBS ?= $(shell awk -v cores=$$(nproc) -v per=$(RUN_GB) \
	'/MemAvailable/ { jobs = int($$2 / 1048576 / per); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

.PHONY: all netlists sequencer layout layout-png decks copy-loads sim test clean sleep-breakdown energy-breakdown \
	crossings datasheet-tables datasheet-plots model-sweep

all: netlists sequencer layout

# Leaf cells
netlists: $(CELL_NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

include rtl/sequencer.mk

# Layout: the read column, the two slices, and the core that abuts them
LAYOUTS := read_column row_slice io_slice core
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# The core script loads the three leaves' cells from build/layout
$(BUILD)/layout/core.gds: $(BUILD)/layout/read_column.gds $(BUILD)/layout/row_slice.gds $(BUILD)/layout/io_slice.gds

# Pictures of the column and the core for the documents, not made in CI
layout-png: $(BUILD)/layout/read_column.gds $(BUILD)/layout/core.gds
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/read_column.gds doc/read_column.png --cell read_column --turn
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/core.gds doc/core.png --cell core --size 1000x1000

# Whole-macro decks, written by their generator and committed
decks:
	python3 benches/macro_bench.py

# Wiring of the self-timed copies in control, from the drawn leaves' extraction, committed
copy-loads: $(BUILD)/layout/row_slice.gds $(BUILD)/layout/read_column.gds
	signoff extract signoff/core.toml row_slice read_column
	$(PYTHON_EXE) scripts/copy_loads.py

# Sleep current by supply domain, at the corner of the sleep rows
sleep-breakdown: all
	$(PYTHON_EXE) scripts/sleep_breakdown.py --corner ff_hot

# Read energy by supply domain, at the corner of the energy row
energy-breakdown: all
	$(PYTHON_EXE) scripts/energy_breakdown.py --corner tt

# Shortest bench of each block at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON_EXE) scripts/crossings.py

# Separation model over supply and temperature at tt and ff, outside CI
model-sweep: all
	python3 model/sweep.py

# Main job: the pattern bench at typical
sim: all
	signoff sim signoff/awaro.toml pattern --corner tt

# Datasheet tables and plots from a sign-off run, outside CI. RUN_TEXT names
# the run (command, date, commit); DATASHEET_FLAGS=--no-model leaves the model out.
# RUN_TEXT reaches the scripts through the environment, so backquotes in it
# are never run by the shell.
RUN ?= build/signoff/awaro
DATASHEET_FLAGS ?=
export RUN_TEXT

datasheet-tables:
	@test -n "$$RUN_TEXT" || { echo "RUN_TEXT must name the run: command, date and commit"; exit 1; }
	python3 scripts/datasheet_tables.py $(RUN) --run-text "$$RUN_TEXT" $(DATASHEET_FLAGS)

datasheet-plots: all
	@test -n "$$RUN_TEXT" || { echo "RUN_TEXT must name the run: command, date and commit"; exit 1; }
	python3 scripts/datasheet_plots.py $(RUN) --run-text "$$RUN_TEXT" $(DATASHEET_FLAGS)

test: all
	python3 -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
