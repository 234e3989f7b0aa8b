# Sleep and wake sequencer: RTL to a SPICE subcircuit of sky130_fd_sc_hd cells

SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice

# read_slang does not keep the declared port order, so the converter is given it
SEQ_PORTS := CLK RST_N SLEEP HDR_N CLAMP CLK_EN READY

.PHONY: sequencer sequencer-bench sequencer-flow

sequencer: $(BUILD)/spice/awaro_seq.spice

# Icarus testbench on the RTL and on the Yosys netlist
sequencer-bench: $(BUILD)/rtl/awaro_seq.v
	$(PYTHON_EXE) scripts/sequencer_bench.py

# Stock OpenROAD flow, then route and timing figures of the routed block
sequencer-flow:
	$(PYTHON_EXE) scripts/sequencer_flow.py

$(BUILD)/rtl/awaro_seq.v: rtl/awaro_seq.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_RTL=$< SEQ_NETLIST=$@ \
		yosys -q -l $(BUILD)/rtl/awaro_seq.log -c rtl/synth.tcl

$(BUILD)/spice/awaro_seq.spice: $(BUILD)/rtl/awaro_seq.v scripts/verilog_to_spice.py
	@mkdir -p $(@D)
	python3 scripts/verilog_to_spice.py --cells $(SEQ_CELLS) --liberty $(SEQ_LIBERTY) \
		--ports "$(SEQ_PORTS)" -o $@ $<
