# Awaro build, simulation and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
CELL_NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists sequencer sim test clean

all: netlists sequencer

# Leaf cells
netlists: $(CELL_NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

include rtl/sequencer.mk

clean:
	rm -rf $(BUILD)
