# Shared layout procedures
# Coordinates are in um. Every procedure leaves the box where it drew.

# Paint one layer over a rectangle
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a straight wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "wire $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# Stack vias between two metals over a rectangle, with the metals between
proc vias {from to x1 y1 x2 y2} {
    set metals {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high < 0 || $low >= $high} {
        error "no via stack from $from to $to"
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts $level] $x1 $y1 $x2 $y2
    }
}

# Paint a rectangle and make it a labelled port
proc pin {layer x1 y1 x2 y2 name} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
