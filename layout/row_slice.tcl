# Awaro row slice: one row of the row decoder at the 3.76 um row pitch

set output build/layout

# Every shape is placed in slice coordinates that grow to the right from the
# slice's left edge, then shifted by xoff so that the right edge lands on x = 0.
source [file join [file dirname [info script]] shapes.tcl]

# Via stacks with their landing pads
proc m1_contact {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
}
proc m2_contact {x y} {
    cut via1 $x $y
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc m3_contact {x y} {
    cut via2 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Vertical wires, 0.17 wide on li and 0.26 wide on metal 2
proc li_column {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}
proc m2_column {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Poly contact with its pad, wide or tall
proc poly_contact {x y {shape tall}} {
    if {$shape eq "tall"} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    cut pc $x $y
}

# Vertical gate from the lower keep-out to the upper one
proc gate {x {y1 0.40} {y2 3.36}} {
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

# Source and drain contacts of the vertical-gate devices
proc diff_contact {type x y1 y2} {
    rect $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Supply taps: a contact tied down to the VSS rail or up to the VDDP rail
proc to_vss {x {top 0.905}} {
    li_column $x 0.40 $top
    cut mcon $x 0.485
}
proc to_vddp {x {bottom 1.95}} {
    li_column $x $bottom 3.36
    cut mcon $x 3.275
}

# Levels
# NMOS diffusion starts 0.53 from the lower edge and PMOS ends 0.53 from the
# upper one, so that gate ends stay outside the 0.40 keep-out.
set height 3.76
set n_bottom 0.53
set p_top 3.23
set n_contact 0.74
set well_bottom 1.70
set well_top 3.56
# Metal 1 tracks between the rails
set T1 0.87
set T2 1.35
set T3 1.83
set T4 2.31
set T5 2.79
# Metal 2 runs for the two long inverter outputs, under and over the rails
set rwl_run 0.42
set wwl_run 3.31
# Metal 3 runs from the bus
set clamp_y 1.48
set clamp_n_y 2.60
set wordline(RWLB) 0.68
set wordline(RWL) 2.28
set wordline(WWL) 3.08

# Row bus
set bus_names {read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n
    low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS}
set index 0
foreach net $bus_names {
    set bus($net) [expr {0.20 + 0.42 * $index}]
    incr index
}

# Placement, left to right. The left taps sit under the supply lines.
set tap_left [expr {($bus(VDDP) + $bus(VSS)) / 2}]
set nor_read [expr {$tap_left + 0.73}]
set inv_read [expr {$nor_read + 2.05}]
set nor_write [expr {$inv_read + 2.05}]
set inv_write [expr {$nor_write + 2.05}]
set left_well_right [expr {$inv_write + 0.70 + 0.34}]
# RWLB gate, turned so that its gates run across the row
set oai_n [expr {$left_well_right + 0.48}]
set oai_p [expr {$oai_n + 1.26 + 0.52}]
set oai_pad [expr {$oai_n - 0.355}]
set pad_c [expr {$oai_p + 0.84 + 0.33}]
set pad_d [expr {$pad_c + 0.50}]
set driver_in(RWL) [expr {$pad_d + 0.56}]
set driver_in(RWLB) [expr {$driver_in(RWL) + 1.79}]
set driver_in(WWL) [expr {$driver_in(RWLB) + 1.79}]
set tap_right [expr {$driver_in(WWL) + 1.98}]
set clamp [expr {$tap_right + 0.88}]
set clamp_wwl [expr {$clamp + 1.60}]
# The clamps' N+ implant, 0.125 beyond their diffusion, keeps 0.40 from the array
set width [expr {$clamp_wwl + 0.48 + 0.125 + 0.535}]
set xoff [expr {-$width}]

load row_slice -silent
box values 0 0 0 0

# Bus lines run the full row height so that stacked rows join them
foreach net $bus_names {
    m2_column $bus($net) 0 $height
}

# Supply rails, tied to their bus lines
rect m1 [expr {$bus(VDDP) - 0.17}] 0.20 [expr {$width - 0.20}] 0.60
rect m1 [expr {$bus(VDDP) - 0.17}] 3.16 [expr {$width - 0.20}] 3.56
cut via1 $bus(VSS) 0.40
cut via1 $bus(VDDP) 3.36

# Wells
# The RWLB gate's PMOS comes down to the VSS level, so its well runs the full
# height and joins the rows above and below. A well that stopped inside the
# row would be closer than 1.27 to the band of the row below.
rect nwell [expr {$tap_left - 0.40}] $well_bottom $left_well_right $well_top
rect nwell [expr {$oai_p - 0.18}] 0 [expr {$oai_p + 1.02}] $height
rect nwell [expr {$oai_p - 0.18}] $well_bottom [expr {$tap_right + 0.40}] $well_top

# Substrate and well taps at both ends of the logic
foreach x [list $tap_left $tap_right] {
    rect psd [expr {$x - 0.20}] $n_bottom [expr {$x + 0.20}] 0.95
    cut psc $x $n_contact
    to_vss $x
    rect nsd [expr {$x - 0.21}] 2.39 [expr {$x + 0.21}] $p_top
    diff_contact nsc $x 2.45 3.17
    to_vddp $x 2.37
}

# Select NOR2s and their inverters, gates on a 0.70 pitch.
# Each NOR2 output crosses on metal 1 track T2, so the input
# columns can reach any other track in li.
proc nor2 {x a_track b_track} {
    global n_bottom p_top T2
    set c0 $x
    set g1 [expr {$x + 0.35}]
    set c2 [expr {$x + 0.70}]
    set g3 [expr {$x + 1.05}]
    set c4 [expr {$x + 1.40}]
    rect ndiff [expr {$c0 - 0.125}] $n_bottom [expr {$c4 + 0.125}] 0.95
    rect pdiff [expr {$c0 - 0.125}] 1.97 [expr {$c4 + 0.125}] $p_top
    foreach {g track} [list $g1 $a_track $g3 $b_track] {
        gate $g
        poly_contact $g 1.46
        if {$track < 1.46} {
            li_column $g [expr {$track - 0.085}] 1.46
        } else {
            li_column $g 1.46 [expr {$track + 0.085}]
        }
        m1_contact $g $track
    }
    foreach c [list $c0 $c2 $c4] {
        diff_contact ndc $c 0.655 0.825
    }
    to_vss $c0
    to_vss $c4
    li_column $c2 0.575 [expr {$T2 + 0.085}]
    diff_contact pdc $c0 2.03 3.17
    li_column $c0 [expr {$T2 - 0.085}] 3.25
    diff_contact pdc $c4 2.03 3.17
    to_vddp $c4
    m1_contact $c0 $T2
    m1_contact $c2 $T2
}

# The read pre-driver has a second NMOS finger beside the first, joined to it
# by a poly bar between the strips, so rwl_n falls fast enough for the word
# line's rise at ss_cold. Its PMOS stays one finger.
proc inv {x output_track {fingers 1}} {
    global n_bottom p_top T2
    set c0 $x
    set g1 [expr {$x + 0.35}]
    set c2 [expr {$x + 0.70}]
    set n_right [expr {$x + 0.70 * $fingers}]
    rect ndiff [expr {$c0 - 0.125}] $n_bottom [expr {$n_right + 0.125}] 0.95
    rect pdiff [expr {$c0 - 0.125}] 2.39 [expr {$c2 + 0.125}] $p_top
    gate $g1
    poly_contact $g1 $T2
    m1_contact $g1 $T2
    foreach c [list $c0 $c2] {
        diff_contact ndc $c 0.655 0.825
        diff_contact pdc $c 2.45 3.17
    }
    to_vss $c0
    to_vddp $c0 2.37
    li_column $c2 0.575 3.25
    m1_contact $c2 $output_track
    if {$fingers == 2} {
        set g3 [expr {$x + 1.05}]
        gate $g3 0.40 [expr {$T2 + 0.075}]
        rect poly $g1 [expr {$T2 - 0.075}] $g3 [expr {$T2 + 0.075}]
        diff_contact ndc $n_right 0.655 0.825
        to_vss $n_right
    }
}

nor2 $nor_read $T1 $T4
inv $inv_read $T1 2
nor2 $nor_write $T5 $T4
inv $inv_write $T1
rect m1 [expr {$nor_read - 0.17}] [expr {$T2 - 0.13}] [expr {$inv_read + 0.52}] [expr {$T2 + 0.13}]
rect m1 [expr {$nor_write - 0.17}] [expr {$T2 - 0.13}] [expr {$inv_write + 0.52}] [expr {$T2 + 0.13}]

# Tap stubs: each crosses the four lines of its group and ends on its gate
proc stub {first track end} {
    rect m1 [expr {$first - 0.20}] [expr {$track - 0.13}] $end [expr {$track + 0.13}]
}
stub $bus(read_low0_n) $T1 [expr {$nor_read + 0.52}]
stub $bus(write_low0_n) $T5 [expr {$nor_write + 0.52}]
stub $bus(low0_n) $T3 [expr {$oai_pad + 0.17}]
stub $bus(high0_n) $T4 [expr {$oai_pad + 0.17}]

# Inverter outputs: rwl_n and wwl_n leave on metal 2
set x [expr {$inv_read + 0.70}]
m2_contact $x $T1
m2_column $x [expr {$rwl_run - 0.13}] $T1
rect m2 [expr {$x - 0.13}] [expr {$rwl_run - 0.13}] [expr {$driver_in(RWL) + 0.13}] [expr {$rwl_run + 0.13}]
set x [expr {$inv_write + 0.70}]
m2_contact $x $T1
m2_column $x $T1 [expr {$wwl_run + 0.13}]
rect m2 [expr {$x - 0.13}] [expr {$wwl_run - 0.13}] [expr {$driver_in(WWL) + 0.13}] [expr {$wwl_run + 0.13}]

# RWLB gate (oai211). Its NMOS is 1.26 wide in series, too tall for the row
# with vertical gates, so the gate is turned: D, C, A and B run across the
# NMOS strip and the PMOS strip at tracks T1 to T4.
#   NMOS, bottom up: VSS D MID2 C MID1 A Y B MID1
#   PMOS, bottom up: Y D VDDP C Y A MID_P B VDDP
set oai_bottom 0.53
set oai_top 2.695
rect ndiff $oai_n $oai_bottom [expr {$oai_n + 1.26}] $oai_top
rect pdiff $oai_p $oai_bottom [expr {$oai_p + 0.84}] $oai_top
set poly_left [expr {$oai_n - 0.13}]
set poly_right [expr {$oai_p + 0.84 + 0.13}]
foreach {y x1 x2} [list $T1 $poly_left $pad_d $T2 $poly_left $pad_c $T3 $oai_pad $poly_right $T4 $oai_pad $poly_right] {
    rect poly $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}]
}

# NMOS contacts: full-width rows, MID1 joined on the left, Y on the right
proc contact_row {type x1 x2 y} {
    rect $type $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
}
set n_left [expr {$oai_n + 0.06}]
set n_right [expr {$oai_n + 1.20}]
contact_row ndc $n_left $n_right 0.655
rect li [expr {$n_left - 0.08}] 0.40 [expr {$n_right + 0.08}] 0.655
cut mcon [expr {$oai_n + 0.63}] 0.485
contact_row ndc $n_left $n_right 1.59
contact_row ndc $n_left $n_right 2.55
rect li [expr {$n_left - 0.08}] 1.505 [expr {$n_left + 0.09}] 2.635
contact_row ndc [expr {$oai_n + 0.46}] $n_right 2.07

# PMOS contacts: Y on the left edge, VDDP on the right edge
set y_column [expr {$oai_p + 0.065}]
set vddp_column [expr {$oai_p + 0.695}]
contact_row pdc [expr {$oai_p + 0.06}] [expr {$oai_p + 0.32}] 0.655
contact_row pdc [expr {$oai_p + 0.06}] [expr {$oai_p + 0.32}] 1.59
li_column $y_column 0.57 2.155
rect li [expr {$oai_n + 0.38}] 1.985 [expr {$y_column + 0.085}] 2.155
foreach y {1.11 2.55} {
    cut pdc $vddp_column $y
}
to_vddp $vddp_column 0.945

# Inputs: A and B from the stubs on the left, C and D on the right
poly_contact $oai_pad $T3 wide
poly_contact $oai_pad $T4 wide
m1_contact $oai_pad $T3
m1_contact $oai_pad $T4
foreach {x y} [list $pad_c $T2 $pad_d $T1] {
    poly_contact $x $y wide
    m1_contact $x $y
    m2_contact $x $y
}
m2_column $pad_c [expr {$rwl_run - 0.13}] $T2
m2_column $pad_d $T1 $clamp_n_y
m3_contact $pad_d $clamp_n_y

# Output rwlb_off on track T3 to the RWLB driver
m1_contact $y_column $T3
rect m1 [expr {$y_column - 0.17}] [expr {$T3 - 0.13}] [expr {$driver_in(RWLB) + 0.17}] [expr {$T3 + 0.13}]

# Word-line drivers: two fingers each, on a 0.48 pitch, with the input
# contact on a poly bar left of the fingers
proc driver {x_in input_track output_track line_y} {
    global n_bottom p_top
    set c0 [expr {$x_in + 0.40}]
    set g1 [expr {$c0 + 0.24}]
    set c2 [expr {$c0 + 0.48}]
    set g3 [expr {$c0 + 0.72}]
    set c4 [expr {$c0 + 0.96}]
    rect ndiff [expr {$c0 - 0.125}] $n_bottom [expr {$c4 + 0.125}] 1.16
    rect pdiff [expr {$c0 - 0.125}] 1.97 [expr {$c4 + 0.125}] $p_top
    gate $g1
    gate $g3
    rect poly [expr {$x_in - 0.135}] 1.49 [expr {$g3 + 0.075}] 1.64
    poly_contact $x_in 1.565
    if {$input_track < 1.565} {
        li_column $x_in [expr {$input_track - 0.085}] 1.73
    } else {
        li_column $x_in 1.40 [expr {$input_track + 0.085}]
    }
    m1_contact $x_in $input_track
    foreach c [list $c0 $c2 $c4] {
        diff_contact ndc $c 0.59 1.10
        diff_contact pdc $c 2.03 3.17
    }
    foreach c [list $c0 $c4] {
        to_vss $c 1.18
        to_vddp $c
    }
    li_column $c2 0.51 3.25
    m1_contact $c2 $output_track
    m2_contact $c2 $output_track
    if {$line_y < $output_track} {
        m2_column $c2 [expr {$line_y - 0.185}] $output_track
    } else {
        m2_column $c2 $output_track [expr {$line_y + 0.185}]
    }
    m3_contact $c2 $line_y
    return $c2
}

set start(RWL) [driver $driver_in(RWL) $T1 $T2 $wordline(RWL)]
m2_contact $driver_in(RWL) $T1
m2_column $driver_in(RWL) [expr {$rwl_run - 0.13}] $T1
set start(RWLB) [driver $driver_in(RWLB) $T3 $T1 $wordline(RWLB)]
set start(WWL) [driver $driver_in(WWL) $T3 $T2 $wordline(WWL)]
m2_contact $driver_in(WWL) $T3
m2_column $driver_in(WWL) $T3 [expr {$wwl_run + 0.13}]

# Clamps at the array's edge: RWLB, VSS, RWL in one strip, WWL, VSS in the next
set clamp_drains [list RWLB $clamp RWL [expr {$clamp + 0.96}] WWL $clamp_wwl]
rect ndiff [expr {$clamp - 0.125}] $n_bottom [expr {$clamp + 1.085}] 0.95
rect ndiff [expr {$clamp_wwl - 0.125}] $n_bottom [expr {$clamp_wwl + 0.605}] 0.95
set clamp_gates [list [expr {$clamp + 0.24}] [expr {$clamp + 0.72}] [expr {$clamp_wwl + 0.24}]]
foreach g $clamp_gates {
    gate $g 0.40 1.35
}
rect poly [expr {[lindex $clamp_gates 0] - 0.075}] 1.20 [expr {[lindex $clamp_gates 2] + 0.075}] 1.35
set x [lindex $clamp_gates 0]
poly_contact $x $clamp_y wide
m1_contact $x $clamp_y
m2_contact $x $clamp_y
m3_contact $x $clamp_y
foreach x [list [expr {$clamp + 0.48}] [expr {$clamp_wwl + 0.48}]] {
    diff_contact ndc $x 0.655 0.825
    to_vss $x
}
foreach {net x} $clamp_drains {
    diff_contact ndc $x 0.655 0.825
    li_column $x 0.575 0.955
    m1_contact $x $T1
    m2_contact $x $T1
    if {$wordline($net) < $T1} {
        m2_column $x [expr {$wordline($net) - 0.185}] $T1
    } else {
        m2_column $x $T1 [expr {$wordline($net) + 0.185}]
    }
    m3_contact $x $wordline($net)
}

# Metal 3: CLAMP and clamp_n from the bus, word lines out to the array
m3_contact $bus(CLAMP) $clamp_y
rect m3 [expr {$bus(CLAMP) - 0.17}] [expr {$clamp_y - 0.17}] [expr {[lindex $clamp_gates 0] + 0.17}] [expr {$clamp_y + 0.17}]
m3_contact $bus(clamp_n) $clamp_n_y
rect m3 [expr {$bus(clamp_n) - 0.17}] [expr {$clamp_n_y - 0.17}] [expr {$pad_d + 0.17}] [expr {$clamp_n_y + 0.17}]
foreach net {RWLB RWL WWL} {
    rect m3 [expr {$start($net) - 0.17}] [expr {$wordline($net) - 0.17}] $width [expr {$wordline($net) + 0.17}]
}

# Ports
foreach net {RWL RWLB WWL} {
    pin $net m3 [expr {$width - 0.25}] [expr {$wordline($net) - 0.1}] [expr {$width - 0.05}] [expr {$wordline($net) + 0.1}]
}
foreach {net first track} [list read_low_n read_low0_n $T1 write_low_n write_low0_n $T5 low_n low0_n $T3 high_n high0_n $T4] {
    set x [expr {$bus($first) - 0.15}]
    pin $net m1 [expr {$x - 0.02}] [expr {$track - 0.1}] [expr {$x + 0.02}] [expr {$track + 0.1}]
}
foreach net $bus_names {
    pin $net m2 [expr {$bus($net) - 0.1}] 1.78 [expr {$bus($net) + 0.1}] 1.98
}

set order [concat {RWL RWLB WWL read_low_n write_low_n low_n high_n} $bus_names]
set index 1
foreach net $order {
    port $net make $index
    incr index
}

# Write out
file mkdir $output
set top [pwd]
cd $output
save row_slice
gds write row_slice
cd $top
puts [format "row_slice: width %.2f um, height %.2f um, area %.1f um2" $width $height [expr {$width * $height}]]
quit -noprompt
