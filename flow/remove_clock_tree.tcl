# Clock tree removed
# The kit clock gate drives the four state flops directly. The tree of three
# clkbuf_8 and a dummy load drew about 0.1 pJ in every read cycle for a skew
# that four flops beside the gate do not need. Hold is repaired on the data
# side, and the routed block is timed with the propagated clock.
# remove_buffers would take the port buffers as well, so each tree buffer's
# sinks are moved onto its input net by hand.
set block [ord::get_db_block]
set removed 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [string match clkload* $name] } {
    odb::dbInst_destroy $inst
    incr removed
  }
}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { ![string match clkbuf_* $name] } {
    continue
  }
  set input [[$inst findITerm A] getNet]
  set output [[$inst findITerm X] getNet]
  foreach iterm [$output getITerms] {
    if { [$iterm getInst] != $inst } {
      $iterm disconnect
      $iterm connect $input
    }
  }
  odb::dbInst_destroy $inst
  odb::dbNet_destroy $output
  incr removed
}
puts "removed clock tree cells: $removed"
