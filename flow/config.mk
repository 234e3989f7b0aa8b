# Sleep and wake sequencer through the stock ORFS flow on sky130hd

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/..)
SEQ_KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = awaro_seq
export DESIGN_NICKNAME = awaro_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/awaro_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SEQ_SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export POST_GLOBAL_ROUTE_TCL = $(SEQ_FLOW_DIR)/restore_clock.tcl

# Timing corners
# The kit has no Liberty at the macro's 1.0 to 1.2 V. The slow corner is its
# lowest supply (ss, 1.28 V, -40 C), and the fast one its fastest for hold.
# Below 1.28 V the transistor benches at 1.0 V are the timing check.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SEQ_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2

# No delay cells
# Hold repair with a 0.2 ns margin put three dlygate4sd3 in the state
# feedback. Their hvt devices are so slow at sf, 1.0 V, 0 C that the first
# state step after reset slipped by a cycle in the macro. The flops sit on
# one clock tree and need little hold repair, and buffers serve for that.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__clkdlybuf* sky130_fd_sc_hd__dlymetal*

# Floorplan
# Set the die by hand, because at any sensible utilisation the 19 cells
# give a core narrower than the 27 um pitch of the met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.40

# Port buffers
# The resizer's default port buffer is a clkdlybuf4s15, a delay cell, so
# the outputs get buf_2 as in the Yosys netlist. Neither switches in a read.
# The inputs get no buffer. SLEEP reaches the clock gate's latch through
# two gates, and at ss, 1.0 V, 0 C its buf_2 took 2.7 ns of the 10 ns from
# the SLEEP edge to the fall.
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# No clock tree, taken out after CTS
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/remove_clock_tree.tcl
