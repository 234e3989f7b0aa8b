# Yosys synthesis of awaro_seq to sky130_fd_sc_hd (run with yosys -c)
yosys -import

set liberty $::env(SEQ_LIBERTY)
set rtl     $::env(SEQ_RTL)
set netlist $::env(SEQ_NETLIST)

# Kit cells as black boxes, for the clock gate instance
read_liberty -lib $liberty
read_slang $rtl --top awaro_seq
hierarchy -check -top awaro_seq

synth -top awaro_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Ties and output buffers
# READY and CLK_EN come from one flop, which write_verilog would print as an
# assign between two ports. insbuf gives every output that is a plain copy of
# a flop (READY, CLK_EN, CLAMP) its own buffer, so each port is its own net.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert -noinit
stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
