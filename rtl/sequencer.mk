# Sleep and wake sequencer: RTL through the stock OpenROAD flow to a SPICE
# subcircuit of sky130_fd_sc_hd cells and the routed layout that the macro
# decks simulate as its extraction

export FLOW_HOME ?= /opt/orfs/flow

SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_ROUTED := $(BUILD)/flow/results/sky130hd/awaro_seq/base
SEQ_PORTS := CLK RST_N AWAKE HDR_N CLAMP VDD VSS

.PHONY: sequencer sequencer-bench sequencer-flow

sequencer: $(BUILD)/spice/awaro_seq.spice $(BUILD)/layout/awaro_seq.gds

# Routed block
# The lock keeps two benches that both find the block out of date from
# running the flow in the same folder at once.
$(SEQ_ROUTED)/6_final.odb: rtl/awaro_seq.sv flow/config.mk flow/constraint.sdc \
		flow/restore_clock.tcl flow/remove_clock_tree.tcl scripts/sequencer_flow.py
	@mkdir -p $(BUILD)
	flock $(BUILD)/.sequencer_flow.lock $(PYTHON_EXE) scripts/sequencer_flow.py --flow-only

$(BUILD)/spice/awaro_seq.spice: $(SEQ_ROUTED)/6_final.odb flow/write_spice.tcl
	@mkdir -p $(@D)
	SEQ_ODB=$< SEQ_CELLS=$(SEQ_CELLS) SEQ_PORTS="$(SEQ_PORTS)" SEQ_SPICE=$@ \
		openroad -no_init -no_splash -exit flow/write_spice.tcl > $(BUILD)/spice/awaro_seq.log 2>&1 \
		|| { cat $(BUILD)/spice/awaro_seq.log; rm -f $@; exit 1; }
	@test -s $@

$(BUILD)/layout/awaro_seq.gds: $(SEQ_ROUTED)/6_final.odb flow/pin_layers.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) flow/pin_layers.py $(SEQ_ROUTED)/6_final.gds $@

# Icarus testbench on the RTL and on the routed netlist
sequencer-bench: $(SEQ_ROUTED)/6_final.odb
	$(PYTHON_EXE) scripts/sequencer_bench.py

# Route and timing figures of the routed block
sequencer-flow: $(SEQ_ROUTED)/6_final.odb
	$(PYTHON_EXE) scripts/sequencer_flow.py --report-only

