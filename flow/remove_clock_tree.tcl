# Clock tree removed
# The kit clock gate drives the four state flops directly. The tree of three
# clkbuf_8 and a dummy load drew about 0.1 pJ in every read cycle for a skew
# that four flops beside the gate do not need. Hold is repaired on the data
# side, and the routed block is timed with the propagated clock.
set tree [get_cells -quiet {clkbuf_* clkload*}]
set buffers [get_cells -quiet clkbuf_*]
if { [llength $buffers] > 0 } {
  remove_buffers $buffers
}
foreach load [get_cells -quiet clkload*] {
  delete_instance $load
}
puts "removed clock tree cells: [llength $tree]"
