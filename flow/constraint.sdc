current_design awaro_seq

# Clock
# The state flops see CLK through an inverter and the kit clock gate, so
# they capture at the fall, 15 ns after each rise.
create_clock -name clk -period 50 -waveform {0 15} [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports CLK]

# Inputs
set_input_delay 5 -clock clk [get_ports {SLEEP RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {SLEEP RST_N}]

# Outputs
# CLK_EN feeds the periphery clock gates and READY goes to the SoC, both
# taken at the next rise, so 10 ns before it leaves room for the wire
# across the macro and the gate latch's setup.
# HDR_N falls straight from SLEEP and drives the header inverters, and
# VDDP must settle within 10 ns of SLEEP falling. Referring its output
# delay to the fall leaves the logic 5 ns after SLEEP, and the header 5 ns.
# In the wake testbench at tt, VDDP went from 0.50 V to 1.08 V within 1 ns
# of HDR_N falling.
set_output_delay -max 10 -clock clk [get_ports {CLK_EN READY CLAMP}]
set_output_delay -min 0 -clock clk [get_ports {CLK_EN READY CLAMP}]
set_output_delay -max 5 -clock clk -clock_fall [get_ports HDR_N]
set_output_delay -min 0 -clock clk -clock_fall [get_ports HDR_N]

# Loads of the always-on drivers inside the macro
# HDR_N drives two inv_4 header drivers, CLK_EN two clock gates and the
# periphery, CLAMP one inv_1, READY the macro pin.
set_load 0.02 [get_ports {HDR_N CLK_EN}]
set_load 0.005 [get_ports CLAMP]
set_load 0.01 [get_ports READY]
