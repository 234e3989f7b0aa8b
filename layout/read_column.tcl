# Awaro read column: 16 9T bitcells, precharge and sense, drawn in plain shapes

set output build/layout

source [file join [file dirname [info script]] shapes.tcl]

# Bitcell grid
# Strips run vertically and gates horizontally on levels 0.4 um apart: even
# levels hold diffusion contacts, odd levels hold gates.
set width 4.0
set height 3.76
set a 0.96
set b [expr {$a + 1.07}]
set c [expr {$b + 0.98}]
# Pass gates are widened to the left, away from the pull-up well
set pass 1.00
set left [expr {$a + 0.42 - $pass}]
for {set k 0} {$k <= 8} {incr k} {
    set L($k) [expr {0.28 + 0.4 * $k}]
}

# Metal 2 columns, with READ under the stacks of both read word lines
set track(WBL) [expr {$a - 0.725}]
set track(VSS) [expr {$a - 0.325}]
set track(WBLB) [expr {$a + 0.21}]
set track(WWL) [expr {$a + 0.745}]
set middle $track(WWL)
set track(VDD) [expr {$b + 0.21}]
set track(VSS2) [expr {$b + 0.7}]
set track(RBL) [expr {$c + 0.21}]
set track(READ) [expr {$c + 0.75}]

load bitcell -silent
box values 0 0 0 0

# Wells and taps
rect nwell [expr {$b - 0.21}] 0 [expr {$b + 0.63}] $height
set tap [expr {$L(0) + 0.05}]
rect nsd [expr {$b + 0.005}] [expr {$tap - 0.145}] [expr {$b + 0.415}] [expr {$tap + 0.145}]
# The well strip splits the substrate, so each side gets its own tap. The
# left one sits beside the pull-downs, clear of the wide pass gates above and
# below, and raised off level 4 to clear the poly contact of the Q gate.
set ptap_left [expr {$L(4) + 0.08}]
rect psd 0.13 [expr {$ptap_left - 0.145}] 0.54 [expr {$ptap_left + 0.145}]
# Set right of the read strip so that Magic does not bridge its implant to the pull-up strip
set ptap [expr {$c + 0.295}]
rect psd [expr {$ptap - 0.205}] [expr {$L(8) - 0.145}] [expr {$ptap + 0.205}] [expr {$L(8) + 0.145}]

# Latch and write strip: PGR, PDR, PDL and PGL in series
rect ndiff $left [expr {$L(0) - 0.145}] [expr {$a + 0.42}] $L(2)
rect ndiff $a $L(2) [expr {$a + 0.42}] $L(6)
rect ndiff $left $L(6) [expr {$a + 0.42}] [expr {$L(8) + 0.145}]

# Pull-up strip
rect pdiff $b [expr {$L(2) - 0.145}] [expr {$b + 0.42}] [expr {$L(6) + 0.145}]

# Read strip: M9, M8 and M7, all bitcells alike
rect ndiff $c [expr {$L(0) - 0.145}] [expr {$c + 0.42}] [expr {$L(6) + 0.145}]

# Gates
proc gate {x1 x2 y} {
    rect poly $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}]
}
proc gate_pad {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
}
foreach k {1 7} {
    gate [expr {$left - 0.13}] [expr {$a + 0.91}] $L($k)
    gate_pad $track(WWL) $L($k)
}
gate [expr {$a - 0.44}] [expr {$c + 0.55}] $L(3)
gate_pad [expr {$a - 0.275}] $L(3)
gate [expr {$a - 0.13}] [expr {$b + 0.55}] $L(5)
gate_pad $middle $L(5)
# Pull-up gates are 0.35 um long over the pull-up strip, for write margin.
# The one on level 5 starts at its contact pad, to leave no notch in the poly.
rect poly [expr {$b - 0.13}] [expr {$L(3) - 0.175}] [expr {$b + 0.55}] [expr {$L(3) + 0.175}]
rect poly [expr {$middle - 0.165}] [expr {$L(5) - 0.175}] [expr {$b + 0.55}] [expr {$L(5) + 0.175}]
foreach k {1 5} {
    gate [expr {$c - 0.13}] [expr {$c + 0.86}] $L($k)
    gate_pad [expr {$c + 0.695}] $L($k)
}
foreach k {1 3 5} {
    rect nfetlvt $c [expr {$L($k) - 0.075}] [expr {$c + 0.42}] [expr {$L($k) + 0.075}]
}

# Local interconnect
proc pad {x y} {
    rect li [expr {$x - 0.17}] [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
}
# Q
rect li [expr {$a - 0.44}] [expr {$L(3) - 0.085}] [expr {$a - 0.11}] [expr {$L(3) + 0.085}]
rect li [expr {$a - 0.36}] $L(3) [expr {$a - 0.19}] $L(6)
rect li [expr {$a - 0.36}] [expr {$L(6) - 0.085}] [expr {$b + 0.375}] [expr {$L(6) + 0.085}]
# QB
rect li [expr {$a + 0.045}] [expr {$L(2) - 0.085}] [expr {$b + 0.375}] [expr {$L(2) + 0.085}]
rect li [expr {$middle - 0.085}] $L(2) [expr {$middle + 0.085}] $L(5)
rect li [expr {$middle - 0.165}] [expr {$L(5) - 0.085}] [expr {$middle + 0.165}] [expr {$L(5) + 0.085}]
# X
rect li [expr {$c - 0.295}] [expr {$L(0) - 0.085}] [expr {$c + 0.375}] [expr {$L(0) + 0.085}]
rect li [expr {$c - 0.295}] [expr {$L(4) - 0.085}] [expr {$c + 0.375}] [expr {$L(4) + 0.085}]
rect li [expr {$c - 0.295}] $L(0) [expr {$c - 0.125}] $L(4)
# Pads on contacts
foreach {x k} [list [expr {$a + 0.1}] 0 [expr {$a + 0.1}] 8 [expr {$a + 0.21}] 4 \
        [expr {$b + 0.21}] 4 [expr {$c + 0.21}] 6 $ptap 8] {
    pad $x $L($k)
}
pad [expr {$b + 0.21}] $tap
rect li 0.25 [expr {$ptap_left - 0.165}] 0.42 [expr {$ptap_left + 0.165}]
# Kept narrow to clear the X wire beside it
rect li [expr {$c + 0.125}] [expr {$L(2) - 0.17}] [expr {$c + 0.295}] [expr {$L(2) + 0.17}]
foreach k {1 7} {
    rect li [expr {$track(WWL) - 0.165}] [expr {$L($k) - 0.085}] [expr {$track(WWL) + 0.165}] [expr {$L($k) + 0.085}]
}
foreach k {1 5} {
    rect li [expr {$c + 0.53}] [expr {$L($k) - 0.085}] [expr {$c + 0.86}] [expr {$L($k) + 0.085}]
}

# Diffusion and poly contacts
foreach {x k} [list [expr {$a + 0.1}] 0 [expr {$a + 0.21}] 2 [expr {$a + 0.21}] 4 [expr {$a + 0.21}] 6 [expr {$a + 0.1}] 8] {
    cut ndc $x $L($k)
}
foreach k {2 4 6} {
    cut pdc [expr {$b + 0.21}] $L($k)
    cut ndc [expr {$c + 0.21}] $L($k)
}
cut ndc [expr {$c + 0.21}] $L(0)
cut nsc [expr {$b + 0.21}] $tap
cut psc $ptap $L(8)
cut psc 0.335 $ptap_left
cut pc $track(WWL) $L(1)
cut pc $track(WWL) $L(7)
cut pc $middle $L(5)
cut pc [expr {$a - 0.275}] $L(3)
cut pc [expr {$c + 0.695}] $L(1)
cut pc [expr {$c + 0.695}] $L(5)

# Metal 1
proc strap {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}
strap [expr {$a - 0.885}] [expr {$a + 0.245}] $L(8)
strap 0.17 [expr {$a + 0.355}] $L(4)
rect m1 [expr {$a - 0.015}] [expr {$L(0) - 0.145}] [expr {$a + 0.37}] [expr {$L(0) + 0.145}]
strap [expr {$b + 0.04}] [expr {$b + 0.38}] $L(4)
strap [expr {$b + 0.04}] [expr {$b + 0.38}] $tap
strap [expr {$c - 0.44}] [expr {$c + 0.355}] $L(2)
strap [expr {$c - 0.44}] [expr {$ptap + 0.145}] $L(8)
strap [expr {$c + 0.04}] [expr {$c + 0.38}] $L(6)
strap [expr {$c + 0.55}] [expr {$c + 0.92}] $L(1)
strap [expr {$c + 0.55}] [expr {$c + 0.92}] $L(5)
rect m1 [expr {$track(WWL) - 0.15}] [expr {$L(1) - 0.13}] [expr {$track(WWL) + 0.15}] [expr {$L(7) + 0.16}]
cut mcon [expr {$b + 0.21}] $tap
cut mcon 0.335 $L(4)
foreach {x k} [list [expr {$a + 0.1}] 0 [expr {$a + 0.1}] 8 [expr {$a + 0.21}] 4 [expr {$b + 0.21}] 4 \
        [expr {$c + 0.21}] 2 [expr {$c + 0.21}] 6 $ptap 8 \
        $track(WWL) 1 $track(WWL) 7 [expr {$c + 0.695}] 1 [expr {$c + 0.695}] 5] {
    cut mcon $x $L($k)
}

# Metal 2 tracks and word line stubs
foreach net {WBL VSS WBLB VDD VSS2 RBL} {
    rect m2 [expr {$track($net) - 0.13}] 0 [expr {$track($net) + 0.13}] $height
}
foreach {net k} {WWL 7 READ 1 READ 5} {
    rect m2 [expr {$track($net) - 0.14}] [expr {$L($k) - 0.185}] [expr {$track($net) + 0.14}] [expr {$L($k) + 0.185}]
}
cut via1 $track(VDD) $tap
foreach {net k} {WBL 8 VSS 4 WBLB 0 VDD 4 VSS2 2 VSS2 8 RBL 6 WWL 7 READ 1 READ 5} {
    cut via1 $track($net) $L($k)
}

# Word lines on metal 3
foreach k {1 5 7} {
    rect m3 0 [expr {$L($k) - 0.17}] $width [expr {$L($k) + 0.17}]
}
cut via2 $track(WWL) $L(7)
cut via2 $track(READ) $L(1)
cut via2 $track(READ) $L(5)

# Column
load read_column -silent
box values 0 0 0 0
for {set row 0} {$row < 16} {incr row} {
    box values 0um [expr {$row * $height}]um 0um [expr {$row * $height}]um
    getcell bitcell child 0 0
    identify cell$row
}

# Foot of the column: MNS in the substrate, MPRE and MPS in a VDDP well that
# runs to the lower edge, where the I/O slice takes over the six metal 2 tracks
set foot -5.0
set track(VDDP) $track(VSS2)
set track(SO) $track(RBL)
rect nwell 0 $foot $width -1.72
# Magic grows each tap's implant by 0.125 um, and the 0.40 keep-out at the
# foot's edges counts that implant, so the taps sit further in than they look
rect psd 0.55 -1.255 0.96 -0.965
rect nsd 2.6 -4.465 3.3 -4.175

rect ndiff 2.355 -1.32 3.295 -0.90
rect pdiff 1.9 -3.58 2.45 -2.74
rect pdiff 2.45 -3.58 3.22 -1.9

# PRE_N gate, with its contact off to the left to clear the VDDP wire
rect poly 2.22 -3.77 2.37 -2.61
rect poly 1.96 -4.04 2.37 -3.77
# RBL gate, 0.30 um long over MNS
rect poly 2.75 -3.71 2.90 -1.45
rect poly 2.675 -1.45 2.975 -0.585
rect poly 2.66 -0.585 2.99 -0.315

# Local interconnect
rect li 1.96 -3.60 2.13 -0.365
rect li 1.96 -0.535 2.99 -0.365
rect li 2.49 -4.405 2.66 -1.88
rect li 2.49 -4.405 3.115 -4.235
rect li 2.99 -3.60 3.235 -0.945
rect li 2.415 -1.275 2.585 -0.945
rect li 1.96 -3.99 2.29 -3.82
rect li 0.59 -1.195 0.92 -1.025

rect pdc 1.96 -3.52 2.13 -2.80
rect pdc 2.49 -3.52 2.66 -1.96
rect pdc 2.99 -3.52 3.16 -1.96
cut ndc 2.5 -1.11
cut ndc 3.15 -1.11
cut pc 2.825 -0.45
cut pc 2.125 -3.905
cut psc 0.755 -1.11
cut nsc 2.95 -4.32

# Supply and control straps span the column, so neighbours join them
rect m1 0 -1.26 $width -0.96
rect m1 0 -4.035 $width -3.775
rect m1 0 -4.465 $width -4.175
rect m1 2.68 -0.58 3.38 -0.32
rect m1 2.95 -3.15 3.40 -2.85
foreach {x y} {2.825 -0.45 2.125 -3.905 2.95 -4.32 2.5 -1.11 0.755 -1.11 3.11 -3.0} {
    cut mcon $x $y
}

# Metal 2 down to the lower edge. VSS2 and RBL stop in the foot, and VDDP
# and SO carry on below them on the same x.
foreach net {WBL VSS WBLB VDD} {
    rect m2 [expr {$track($net) - 0.13}] $foot [expr {$track($net) + 0.13}] 0
}
rect m2 [expr {$track(VSS2) - 0.13}] -1.27 [expr {$track(VSS2) + 0.13}] 0
rect m2 [expr {$track(RBL) - 0.13}] -0.61 [expr {$track(RBL) + 0.13}] 0
rect m2 [expr {$track(VDDP) - 0.13}] $foot [expr {$track(VDDP) + 0.13}] -4.16
rect m2 [expr {$track(SO) - 0.13}] $foot [expr {$track(SO) + 0.13}] -2.84
cut via1 $track(VSS) -1.11
cut via1 $track(VSS2) -1.11
cut via1 $track(RBL) -0.45
cut via1 $track(VDDP) -4.32
cut via1 $track(SO) -3.0

# Ports
for {set row 0} {$row < 16} {incr row} {
    set base [expr {$row * $height}]
    foreach {net k} {RWLB 1 RWL 5 WWL 7} {
        set y [expr {$base + $L($k)}]
        pin $net$row m3 0.05 [expr {$y - 0.1}] 0.25 [expr {$y + 0.1}]
    }
}
foreach net {WBL WBLB VDD VSS VDDP SO} {
    pin $net m2 [expr {$track($net) - 0.1}] [expr {$foot + 0.05}] [expr {$track($net) + 0.1}] [expr {$foot + 0.25}]
}
pin PRE_N m1 0.05 -3.99 0.25 -3.82

set order {}
for {set row 0} {$row < 16} {incr row} { lappend order RWL$row }
for {set row 0} {$row < 16} {incr row} { lappend order RWLB$row }
for {set row 0} {$row < 16} {incr row} { lappend order WWL$row }
lappend order WBL WBLB PRE_N SO VDD VDDP VSS
set index 1
foreach net $order {
    port $net make $index
    incr index
}

# Write out
file mkdir $output
set top [pwd]
cd $output
load bitcell
save bitcell
load read_column
save read_column
gds write read_column
cd $top
quit -noprompt
