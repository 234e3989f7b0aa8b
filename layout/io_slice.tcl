# Awaro column I/O slice: data latch, write driver, output register and isolation NOR

set output build/layout

source [file join [file dirname [info script]] shapes.tcl]

# Diffusion contact with its li pad
proc dcon {type x y} {
    cut $type $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Gate contact: poly pad, contact and li pad
proc gpad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# li to metal 1, with a pad large enough for the metal 1 minimum area
proc mc {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc v1 {x y} {
    cut via1 $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc v2 {x y} {
    cut via2 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

proc gate {x y1 y2 {length 0.15}} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vertical li and metal wires, centred on x
proc liv {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}
proc lih {x1 x2 y} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}
proc m1h {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}
# Clock phase strap at the metal 1 minimum width, so the two phases of a band
# sit 0.41 um apart between their pads rather than 0.26 um
proc m1thin {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}
proc m1v {x y1 y2} {
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}
proc m2v {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
proc m3v {x y1 y2} {
    rect m3 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
}
proc m4v {x y1 y2} {
    rect m4 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
}
proc m4h {x1 x2 y} {
    rect m4 [expr {$x1 - 0.17}] [expr {$y - 0.17}] [expr {$x2 + 0.17}] [expr {$y + 0.17}]
}

# Via3 on a via2, with a metal 3 pad tall enough for the metal 3 minimum area
proc v3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Supply rails and the control lines span the slice, so neighbours join them
set width 4.0
proc rail {y} {
    rect m1 0 [expr {$y - 0.24}] $::width [expr {$y + 0.24}]
}
proc line {y} {
    rect m3 0 [expr {$y - 0.17}] $::width [expr {$y + 0.17}]
}
proc ntap {x y} {
    rect nsd [expr {$x - 0.21}] [expr {$y - 0.145}] [expr {$x + 0.21}] [expr {$y + 0.145}]
    dcon nsc $x $y
    mc $x $y
}
proc ptap {x y} {
    rect psd [expr {$x - 0.21}] [expr {$y - 0.145}] [expr {$x + 0.21}] [expr {$y + 0.145}]
    dcon psc $x $y
    mc $x $y
}

load io_slice -silent
box values 0 0 0 0

# Tracks from the column's foot: WBL, VSS, WBLB, VDD, VDDP, SO
set track(WBL) 0.235
set track(VSS) 0.635
set track(WBLB) 1.17
set track(VDD) 2.24
set track(VDDP) 2.73
set track(SO) 3.22
set top -5.0

# Diffusion keeps 0.525 um from the side edges, because Magic grows the
# implants 0.125 um past it and they must stay 0.4 um inside.

# Write driver
# The n-well runs up to the top edge, where it continues the foot's VDDP well.
set vddp_top -5.67
rail $vddp_top
ntap 1.08 $vddp_top
rect nwell 0 -7.95 $width $top
rect pdiff 0.525 -7.35 2.495 -6.09
rect pdiff 2.765 -7.35 3.445 -6.51
rect ndiff 0.525 -10.38 2.495 -8.70
rect ndiff 2.765 -9.12 3.445 -8.70
foreach x {0.865 2.155} { gate $x -10.515 -5.96 }
foreach x {1.295 1.725} { gate $x -10.51 -5.96 }
gate 3.105 -9.585 -6.38

# VDDP sources
foreach x {0.65 1.51 2.37} {
    dcon pdc $x -6.235
    liv $x -6.40 -5.505
    mc $x $vddp_top
}
dcon pdc 2.89 -6.655
liv 2.89 -6.82 -5.505
mc 2.89 $vddp_top
v1 $track(VDDP) $vddp_top

# WBLB: the track runs down to both drains
dcon pdc 1.08 -7.205
mc 1.08 -7.205
m1h 0.935 1.30 -7.205
v1 $track(WBLB) -7.205
dcon ndc 0.65 -8.845
mc 0.65 -8.845
m1h 0.505 1.30 -8.845
v1 $track(WBLB) -8.845
m2v $track(WBLB) -8.975 $top

# WBL: across the strips on metal 1, then out to the track
dcon pdc 1.94 -7.205
mc 1.94 -7.205
m1h 0.22 2.085 -6.50
m1v 1.94 -8.99 -6.355
dcon ndc 2.37 -8.845
mc 2.37 -8.845
m1h 1.795 2.515 -8.845
# The via sits right of the track to keep 0.2 um from the left edge, and VSS steps aside for it
v1 0.35 -6.50
rect m2 0.105 -6.66 0.48 -6.20
m2v $track(WBL) -6.20 $top

# DB
dcon pdc 3.32 -7.205
dcon ndc 3.32 -8.91
mc 3.32 -7.205
mc 3.32 -8.91
m1v 3.32 -9.055 -7.35
gpad 1.725 -7.75
lih 1.64 3.405 -7.75
mc 3.32 -7.75

# D from the latch
gpad 1.295 -8.30
gpad 3.105 -8.30
lih 1.21 3.19 -8.30
gpad 3.105 -9.42
lih 3.02 3.535 -9.42
mc 3.45 -9.42
m1h 3.305 3.76 -9.42
v1 3.63 -9.42

# VSS sources
set vss_1 -11.25
dcon ndc 1.51 -10.235
liv 1.51 -11.415 -10.07
mc 1.51 $vss_1
dcon ndc 2.89 -8.91
mc 2.89 -8.91
m1v 2.89 $vss_1 -8.765

# WE
gpad 0.865 -10.68
gpad 2.155 -10.68
mc 0.865 -10.68
mc 2.155 -10.68
m1h 0.72 2.30 -10.68
v1 1.70 -10.68
v2 1.70 -10.68
line -10.68
rail $vss_1
ptap 0.80 $vss_1
v1 $track(VSS) $vss_1

# Data latch, output stage: TG2, QB and Q inverters (N strip on top)
# Supplies of the write driver and this band share the li at the rail
rect li 1.18 -11.415 1.595 -11.165
set dclk -11.80
rect ndiff 0.525 -12.52 2.805 -12.10
rect pdiff 0.525 -14.71 2.005 -13.87
rect pdiff 1.755 -14.29 2.805 -13.87
foreach x {1.05 1.48} { gate $x -14.84 -11.97 }
gate 2.28 -12.65 -11.635
gate 2.28 -15.175 -13.74
foreach x {0.65 1.88 2.68} {
    dcon ndc $x -12.375
    dcon pdc $x -14.015
    liv $x -14.18 -12.21
}
dcon ndc 1.265 -12.245
liv 1.265 -12.41 $vss_1
dcon pdc 1.265 -14.565

# N into the Q inverter, Q back to the QB inverter and up to the write driver
gpad 1.05 -13.47
mc 1.05 -13.47
mc 2.68 -13.47
m1h 0.905 3.76 -13.47
v1 3.63 -13.47
gpad 1.48 -12.92
mc 0.65 -12.92
mc 1.48 -12.92
m1h 0.505 3.76 -12.92
v1 3.63 -12.92
m2v 3.63 -12.92 -9.42

# DCLK
gpad 2.28 $dclk
lih 1.835 2.365 $dclk
mc 1.92 $dclk
v1 1.92 $dclk
v2 1.92 $dclk
line $dclk

# CKB from the input band
gpad 2.28 -15.01
mc 2.28 -15.01
mc 0.65 -15.01
m1h 0.505 2.425 -15.01

set vddp_2 -15.535
rail $vddp_2
ntap 2.9 $vddp_2
liv 1.265 -16.26 -14.40
mc 1.265 $vddp_2
v1 $track(VDDP) $vddp_2
rect nwell 0 -16.97 $width -13.27

# Data latch, input stage: CKB inverter, D inverter and TG1 (P strip on top)
rect pdiff 0.525 -16.37 2.905 -15.95
rect ndiff 0.525 -18.14 2.905 -17.72
foreach x {1.05 1.48} { gate $x -18.27 -15.82 }
gate 2.28 -16.935 -15.82
gate 2.28 -18.27 -17.155
foreach x {0.65 1.88 2.78} {
    dcon pdc $x -16.225
    dcon ndc $x -17.865
}
liv 0.65 -18.03 -14.845
liv 1.88 -18.03 -16.06
liv 2.78 -18.03 -16.06
dcon pdc 1.265 -16.095
dcon ndc 1.265 -17.995

# DCLK on both clock gates, N out to the output stage
gpad 1.05 -16.77
gpad 2.28 -16.77
mc 1.05 -16.77
mc 2.28 -16.77
m1h 0.905 2.425 -16.77
v1 1.92 -16.77
m2v 1.92 -16.77 $dclk
mc 2.78 -16.77
m1h 2.635 3.76 -16.77
v1 3.63 -16.77
m2v 3.63 -16.77 -13.47

# CKB into TG1
gpad 2.28 -17.32
mc 2.28 -17.32
mc 0.65 -17.32
m1h 0.505 2.425 -17.32

# D pad off to the right of its gate, clear of the VSS li
rect poly 1.405 -18.375 1.80 -18.225
rect poly 1.405 -18.375 1.555 -18.27
gpad 1.80 -18.44
mc 1.80 -18.44
v1 1.85 -18.44

set vss_3 -18.98
rail $vss_3
ptap 2.9 $vss_3
liv 1.265 -19.145 -17.83
mc 1.265 $vss_3
v1 $track(VSS) $vss_3

# Output register, master input: TG1, TG4 and the SF inverter (N strip on top)
# Both gates share the clock phases, so each phase is one wire in the gap.
set so_wire -19.52
rect ndiff 0.525 -19.82 1.455 -19.40
rect ndiff 1.725 -19.82 3.285 -19.40
rect pdiff 0.525 -21.59 1.455 -21.17
rect pdiff 1.725 -21.59 3.285 -21.17
foreach x {0.99 2.19} {
    gate $x -20.385 -19.27
    gate $x -21.72 -20.605
}
gate 2.87 -21.72 -19.27 0.3
foreach x {0.65 1.33 1.85 2.53} {
    dcon ndc $x -19.675
    dcon pdc $x -21.315
}
liv 0.65 -21.48 -19.435
liv 1.33 -22.875 -19.51
liv 1.85 -21.975 -19.51
liv 2.53 -21.48 -19.51
dcon ndc 3.16 -19.545
rect li 2.815 -19.71 3.245 -18.815
dcon pdc 3.16 -21.445
mc 3.16 -21.445

# SO from the column's sense output
# SO toggles in every read that changes Q, so it leaves its track just under
# the top edge and comes down on metal 4, clear of the VDDP and VSS tracks. It
# drops beside TG1, which keeps its metal 1 short.
set so_drop -5.45
mc 0.65 $so_wire
m1h 0.505 1.25 $so_wire
v1 1.10 $so_wire
v2 1.10 $so_wire
v3 1.10 $so_wire
m4h 1.10 $track(SO) $so_wire
m4v $track(SO) $so_wire $so_drop
v2 $track(SO) $so_drop
v3 $track(SO) $so_drop
m2v $track(SO) $so_drop $top

# Clock phases: CKB on the N gates, CKI on the P gates
foreach x {0.99 2.19} {
    gpad $x -20.22
    mc $x -20.22
    gpad $x -20.77
    mc $x -20.77
}
m1thin 0.845 2.335 -20.22
v1 1.035 -20.22
m1thin 0.845 2.335 -20.77
v1 1.445 -20.77
v2 1.445 -20.77

# Q of the slave back to the SF inverter
gpad 2.87 -20.77
mc 2.87 -20.77
m1h 2.725 3.35 -20.77
v1 3.22 -20.77
v2 3.22 -20.77

# S and M between the register bands, under the VDDP rail
set vddp_4 -22.34
lih 1.765 3.165 -21.89
m1v 3.16 $vddp_4 -21.30
rail $vddp_4
ntap 2.6 $vddp_4
v1 $track(VDDP) $vddp_4
rect poly 2.05 -22.935 2.32 -22.605
cut pc 2.185 -22.77
lih 0.565 2.35 -22.77
rect nwell 0 -24.53 $width -20.57

# Output register, master latch and slave input: TG2, MF and MB inverters, TG3 (P strip on top)
rect pdiff 0.525 -23.93 3.205 -23.51
rect pdiff 1.845 -23.93 2.525 -23.09
rect ndiff 0.525 -25.70 3.205 -25.28
foreach x {0.99 2.74} {
    gate $x -24.495 -23.38
    gate $x -25.83 -24.715
}
gate 1.62 -26.165 -23.38 0.3
gate 2.185 -25.83 -22.605
foreach x {0.65 1.33 2.40 3.08} {
    dcon pdc $x -23.785
    dcon ndc $x -25.425
}
liv 0.65 -25.59 -22.705
liv 1.33 -25.59 -23.62
liv 2.40 -26.085 -23.62
liv 3.08 -26.985 -21.805
dcon pdc 1.97 -23.235
mc 1.97 -23.235
m1v 1.97 -23.38 $vddp_4
dcon ndc 1.97 -25.555
mc 1.97 -25.555

# Clock phases: CKB on the P gates, CKI on the N gates
foreach x {0.99 2.74} {
    gpad $x -24.33
    mc $x -24.33
    gpad $x -24.88
    mc $x -24.88
}
m1thin 0.845 2.885 -24.33
v1 1.035 -24.33
m1thin 0.845 2.885 -24.88
v1 1.445 -24.88
v2 1.445 -24.88

# MB back to the MF inverter
rect poly 1.485 -26.165 1.755 -25.835
cut pc 1.62 -26.00
lih 1.455 2.485 -26.00

set vss_5 -26.45
rail $vss_5
ptap 2.5 $vss_5
m1v 1.97 $vss_5 -25.41
v1 $track(VSS) $vss_5
v1 3.63 $vss_5

# Output register, clock inverters and the slave's Q and QB inverters (N strip on top)
rect ndiff 0.525 -27.62 1.76 -27.20
rect ndiff 2.03 -27.62 3.265 -27.20
rect pdiff 0.525 -29.39 1.76 -28.97
rect pdiff 2.03 -29.81 3.265 -28.97
gate 1.295 -29.52 -27.07
gate 2.495 -29.94 -27.07
gate 2.925 -29.94 -26.735
gate 0.865 -29.625 -27.07
foreach x {0.65 1.635 2.155 3.14} {
    dcon ndc $x -27.475
    dcon pdc $x -29.115
}
liv 0.65 -29.28 -27.31
liv 1.635 -29.28 -27.31
liv 2.155 -31.30 -27.31
rect li 2.015 -31.30 2.24 -31.0
liv 2.10 -32.545 -31.0
liv 3.14 -29.28 -27.31

# S from the master band
rect poly 2.79 -27.065 3.06 -26.735
cut pc 2.925 -26.90
lih 2.76 3.165 -26.90

# VSS and VDDP sources
dcon ndc 1.08 -27.345
liv 1.08 -27.51 $vss_5
mc 1.08 $vss_5
dcon ndc 2.71 -27.345
mc 2.71 -27.345
m1v 2.71 $vss_5 -27.20
dcon pdc 1.08 -29.245
dcon pdc 2.71 -29.665

# CKB to CKI, and out to the other register bands
mc 0.65 -28.57
gpad 1.295 -28.57
mc 1.295 -28.57
m1h 0.505 1.44 -28.57
v1 1.035 -28.57
m2v 1.035 -28.57 -20.22
mc 1.635 -28.02
m1h 1.305 1.78 -28.02
v1 1.445 -28.02
v2 1.445 -28.02
# CKI climbs on metal 4, which keeps it further from CKB than metal 3 did
foreach y {-28.02 -24.88 -20.77} { v3 1.445 $y }
m4v 1.445 -28.02 -20.77

# Q to the QB inverter and to the SF inverter
gpad 2.495 -28.57
mc 2.495 -28.57
mc 3.14 -28.57
m1h 2.35 3.35 -28.57
v1 3.22 -28.57
v2 3.22 -28.57
foreach y {-28.57 -20.77} { v3 3.22 $y }
m4v 3.22 -28.57 -20.77

# SCK, with the pad moved left of the VDDP li
set sck -29.72
rect poly 0.465 -29.625 0.94 -29.475
gpad 0.60 $sck
mc 0.60 $sck
v1 0.60 $sck
v2 0.60 $sck
line $sck

set vddp_6 -30.26
rail $vddp_6
ntap 1.6 $vddp_6
liv 1.08 $vddp_6 -29.08
mc 1.08 $vddp_6
liv 2.71 $vddp_6 -29.50
mc 2.71 $vddp_6
v1 $track(VDDP) $vddp_6
rect nwell 0 -30.60 $width -28.37

# Isolation NOR on VDD, 2.2 um below the VDDP well
set vss_7 -31.00
rail $vss_7
ptap 1.6 $vss_7
v1 3.63 $vss_7
m2v 3.63 $vss_7 $vss_5

rect ndiff 2.365 -32.06 3.475 -31.42
rect pdiff 2.365 -34.67 3.475 -33.41
foreach x {2.705 3.135} { gate $x -34.80 -31.29 }
dcon ndc 2.49 -31.915
dcon ndc 3.35 -31.915
dcon ndc 2.92 -31.565
liv 2.92 $vss_7 -31.40
mc 2.92 $vss_7
dcon pdc 2.49 -33.555
dcon pdc 3.35 -34.525

# Q out on metal 2
mc 2.49 -31.915
mc 3.35 -31.915
mc 2.49 -33.555
m1v 2.49 -33.70 -31.77
m1h 2.345 3.495 -31.915
v1 2.75 -31.915

# QB from the register, CLAMP from its line
gpad 2.705 -32.46
lih 2.015 2.79 -32.46
set clamp -33.01
gpad 3.135 $clamp
mc 3.135 $clamp
m1h 2.99 3.35 $clamp
v1 3.22 $clamp
v2 3.22 $clamp
line $clamp

set vdd_rail -35.09
set bottom -35.80
rail $vdd_rail
ntap 1.6 $vdd_rail
liv 3.35 $vdd_rail -34.36
mc 3.35 $vdd_rail
rect nwell 0 -35.42 $width -32.81

# Long vertical wires on metal 2
# VSS steps left between its register rails, away from CKB
rect m2 0.17 [expr {$vss_5 - 0.16}] 0.765 [expr {$vss_5 + 0.16}]
rect m2 0.17 $vss_5 0.43 $vss_3
rect m2 0.17 [expr {$vss_3 - 0.16}] 0.765 [expr {$vss_3 + 0.16}]
m2v $track(VSS) $vss_3 -7.0
rect m2 0.62 -7.0 0.88 -5.90
m2v $track(VSS) -5.90 $top
m2v $track(VDDP) $vddp_6 $top
rect m2 2.11 -5.60 2.37 $top
m2v 2.33 $vdd_rail -5.60
v1 2.33 $vdd_rail
# D is 10 nm narrower in the register, so the CKI via stack fits beside it
m2v 1.85 $bottom -31.0
rect m2 1.73 -31.0 1.98 -18.44
m2v 2.75 $bottom -31.915

# Ports, in the order of the io_slice subcircuit
pin D m2 1.75 [expr {$bottom + 0.05}] 1.95 [expr {$bottom + 0.25}]
pin Q m2 2.65 [expr {$bottom + 0.05}] 2.85 [expr {$bottom + 0.25}]
foreach net {WBL WBLB SO} {
    pin $net m2 [expr {$track($net) - 0.1}] [expr {$top - 0.25}] [expr {$track($net) + 0.1}] [expr {$top - 0.05}]
}
foreach {net y} [list DCLK $dclk WE -10.68 SCK $sck CLAMP $clamp] {
    pin $net m3 0.05 [expr {$y - 0.1}] 0.25 [expr {$y + 0.1}]
}
foreach net {VDD VDDP VSS} {
    pin $net m2 [expr {$track($net) - 0.1}] [expr {$top - 0.25}] [expr {$track($net) + 0.1}] [expr {$top - 0.05}]
}
set index 1
foreach net {D Q WBL WBLB SO DCLK WE SCK CLAMP VDD VDDP VSS} {
    port $net make $index
    incr index
}

# Write out
file mkdir $output
set here [pwd]
cd $output
save io_slice
gds write io_slice
cd $here

set height [expr {$top - $bottom}]
puts [format "io_slice: %.2f um wide, %.2f um tall, %.1f um2" $width $height [expr {$width * $height}]]
quit -noprompt
