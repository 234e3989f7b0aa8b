# Awaro core: 16 read columns, a row slice beside each row and an I/O slice under each column

set output build/layout

source [file join [file dirname [info script]] shapes.tcl]

set pitch 4.0
set row_height 3.76
set columns 16
set rows 16
set left -29.56
set top [expr {$rows * $row_height}]
set bottom -35.80

# Row bus, at the x of each line's centre
set bus_names {read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n
    low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS}
set index 0
foreach net $bus_names {
    set bus($net) [expr {$left + 0.20 + 0.42 * $index}]
    incr index
}

# Tap stubs of the row slice, y within the row
set stub(read_low) 0.87
set stub(write_low) 2.79
set stub(low) 1.83
set stub(high) 2.31

# Leaves, read from build/layout
set here [pwd]
cd $output
# Start from an empty cell, since a saved core would take every instance twice
file delete -force core.mag
load core -silent
box values 0 0 0 0

# Placement: column and I/O slice i at x = 4.00 i, row slice i at y = 3.76 i
for {set i 0} {$i < $rows} {incr i} {
    set x [expr {$pitch * $i}]
    set y [expr {$row_height * $i}]
    foreach {cell name} {read_column column io_slice io} {
        box values ${x}um 0um ${x}um 0um
        getcell $cell child 0 0
        identify $name$i
    }
    box values 0um ${y}um 0um ${y}um
    getcell row_slice child 0 0
    identify row$i
}

# Tap table: read_low, write_low and low of row mod 4, high of row div 4
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $row_height}]
    foreach {group line} [list read_low [expr {$row % 4}] write_low [expr {$row % 4}] \
            low [expr {$row % 4}] high [expr {$row / 4}]] {
        cut via1 $bus($group${line}_n) [expr {$base + $stub($group)}]
    }
}

# Corner block

# Predecode lines and clamp_n carry on to the lower edge, where they are ports
foreach net [lrange $bus_names 0 16] {
    rect m2 [expr {$bus($net) - 0.13}] $bottom [expr {$bus($net) + 0.13}] 0
}

# Supply lines of the feet and the I/O slices: bottom and top edge of each
set lines(VSS) {-1.26 -0.96 -11.49 -11.01 -19.22 -18.74 -26.69 -26.21 -31.24 -30.76}
set lines(VDDP) {-4.465 -4.175 -5.91 -5.43 -15.775 -15.295 -22.58 -22.10 -30.50 -30.02}

# Each line runs on to its own bus line, with a via there and a row of vias
# on its supply spine. The spines are 2 um wide because they feed all 16
# columns, and they carry the supply ports at the lower edge.
set spine(VSS) {-10.0 -8.0}
set spine(VDDP) {-6.0 -4.0}
foreach net {VSS VDDP} {
    lassign $spine($net) x1 x2
    foreach {y1 y2} $lines($net) {
        set y [expr {($y1 + $y2) / 2}]
        rect m1 [expr {$bus($net) - 0.20}] $y1 0 $y2
        cut via1 $bus($net) $y
        for {set x [expr {$x1 + 0.25}]} {$x < $x2} {set x [expr {$x + 0.5}]} {
            cut via1 $x $y
        }
    }
    rect m2 [expr {$bus($net) - 0.13}] [lindex $lines($net) end-1] [expr {$bus($net) + 0.13}] 0
    rect m2 $x1 $bottom $x2 [lindex $lines($net) 1]
}

# The foot's straps are thin, so each is widened into a plate across the
# corner that holds more vias. The plates stop 0.30 short of the columns.
rect m1 [expr {$bus(VSS) - 0.20}] -2.00 -0.30 -0.96
rect m1 [expr {$bus(VDDP) - 0.20}] -5.91 -0.30 -4.175
foreach net {VSS VDDP} y {-1.70 -5.07} {
    lassign $spine($net) x1 x2
    cut via1 $bus($net) $y
    for {set x [expr {$x1 + 0.25}]} {$x < $x2} {set x [expr {$x + 0.5}]} {
        cut via1 $x $y
    }
}

# CLAMP joins its bus line on metal 3
rect m2 [expr {$bus(CLAMP) - 0.13}] -33.20 [expr {$bus(CLAMP) + 0.13}] 0
rect m2 [expr {$bus(CLAMP) - 0.14}] -33.195 [expr {$bus(CLAMP) + 0.14}] -32.825
cut via2 $bus(CLAMP) -33.01

# Control lines and VDD out to the left edge
foreach y {-10.68 -11.80 -29.72 -33.01} {
    rect m3 $left [expr {$y - 0.17}] 0 [expr {$y + 0.17}]
}
rect m1 $left -4.035 0 -3.775
rect m1 $left -35.33 0 -34.85

# Ports, in the order of the core subcircuit
foreach net [lrange $bus_names 0 16] {
    pin $net m2 [expr {$bus($net) - 0.1}] [expr {$bottom + 0.05}] [expr {$bus($net) + 0.1}] [expr {$bottom + 0.25}]
}
foreach {net layer y} {CLAMP m3 -33.01 PRE_N m1 -3.905 DCLK m3 -11.80 WE m3 -10.68 SCK m3 -29.72 VDD m1 -35.09} {
    pin $net $layer [expr {$left + 0.05}] [expr {$y - 0.1}] [expr {$left + 0.25}] [expr {$y + 0.1}]
}
for {set column 0} {$column < $columns} {incr column} {
    foreach {net offset} {D 1.85 Q 2.75} {
        set x [expr {$pitch * $column + $offset}]
        pin $net$column m2 [expr {$x - 0.1}] [expr {$bottom + 0.05}] [expr {$x + 0.1}] [expr {$bottom + 0.25}]
    }
}
foreach net {VDDP VSS} {
    lassign $spine($net) x1 x2
    pin $net m2 [expr {$x1 + 0.1}] [expr {$bottom + 0.05}] [expr {$x2 - 0.1}] [expr {$bottom + 0.25}]
}

set order [concat [lrange $bus_names 0 17] PRE_N DCLK WE SCK]
foreach net {D Q} {
    for {set column 0} {$column < $columns} {incr column} { lappend order $net$column }
}
lappend order VDD VDDP VSS
set index 1
foreach net $order {
    port $net make $index
    incr index
}

# Write out
save core
gds write core
cd $here

set width [expr {$pitch * $columns - $left}]
set height [expr {$top - $bottom}]
set area [expr {$width * $height}]
puts [format "core: width %.2f um, height %.2f um, area %.1f um2, %.2f um2 a bit" $width $height $area [expr {$area / 256}]]
quit -noprompt
