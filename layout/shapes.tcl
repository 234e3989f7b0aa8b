# Plain-shape drawing procedures shared by the layout scripts

# A script may set xoff to shift every shape to the right
set xoff 0

proc rect {layer x1 y1 x2 y2} {
    global xoff
    box values [expr {$x1 + $xoff}]um ${y1}um [expr {$x2 + $xoff}]um ${y2}um
    paint $layer
}

# Contacts and vias are drawn at their Magic sizes, centred on a point
proc cut {layer x y} {
    set half [dict get {ndc 0.085 pdc 0.085 nsc 0.085 psc 0.085 pc 0.085 mcon 0.085 via1 0.13 via2 0.14} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    global xoff
    box values [expr {$x1 + $xoff}]um ${y1}um [expr {$x2 + $xoff}]um ${y2}um
    label $name c $layer
}
