current_design awaro_seq

# Clock
# The flops capture at the rise. The macro's CLK falls 15 ns after it.
create_clock -name clk -period 50 -waveform {0 15} [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports CLK]

# Inputs
# AWAKE comes from a register clocked at the fall, and RST_N changes 5 ns
# after a rise.
set_input_delay 5 -clock clk [get_ports RST_N]
set_input_delay 6 -clock clk -clock_fall [get_ports AWAKE]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {AWAKE RST_N}]

# Outputs
# CLAMP and HDR_N reach the macro through always-on gates that also take the
# access enable and, for the header's turn-on, SLEEP. Neither output times an
# access, so each has until 10 ns before the next rise.
set_output_delay -max 10 -clock clk [get_ports {CLAMP HDR_N}]
set_output_delay -min 0 -clock clk [get_ports {CLAMP HDR_N}]

# Loads of the always-on gates inside the macro
# HDR_N drives the header's oai211 and CLAMP the clamps' nand2, each with
# room for its wire.
set_load 0.01 [get_ports HDR_N]
set_load 0.005 [get_ports CLAMP]
