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

# Round a coordinate to 1 nm
proc um {value} {
    format %.3f $value
}

# Paint a via between two adjacent metals, with metal pads a little larger than its cut area
proc via {from to x1 y1 x2 y2} {
    set pad 0.06
    foreach layer [list $from $to] {
        rect $layer [um [expr {$x1 - $pad}]] [um [expr {$y1 - $pad}]] [um [expr {$x2 + $pad}]] [um [expr {$y2 + $pad}]]
    }
    vias $from $to [um $x1] [um $y1] [um $x2] [um $y2]
}

# Paint a small via from metal 1 to metal 2 centred on a point
proc via12 {x y} {
    rect m1 [um [expr {$x - 0.13}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.16}]]
    rect m2 [um [expr {$x - 0.13}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.16}]]
    rect via1 [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
}

# Paint a small via from metal 2 to metal 3 centred on a point
proc via23 {x y} {
    rect m2 [um [expr {$x - 0.14}]] [um [expr {$y - 0.185}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.185}]]
    rect m3 [um [expr {$x - 0.165}]] [um [expr {$y - 0.165}]] [um [expr {$x + 0.165}]] [um [expr {$y + 0.165}]]
    rect via2 [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
}

# Paint a small via from metal 3 to metal 4 centred on a point
proc via34 {x y} {
    rect m3 [um [expr {$x - 0.19}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.19}]] [um [expr {$y + 0.16}]]
    rect m4 [um [expr {$x - 0.165}]] [um [expr {$y - 0.165}]] [um [expr {$x + 0.165}]] [um [expr {$y + 0.165}]]
    rect via3 [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
}

# Paint a horizontal bar of a layer
proc bar {layer width x1 x2 y} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Draw a tap ring (diffusion, contacts, li and m1) inside an outer rectangle
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    set band 0.6
    set half [expr {$band / 2.0}]
    set xa [expr {$x1 + $half}]
    set xb [expr {$x2 - $half}]
    set ya [expr {$y1 + $half}]
    set yb [expr {$y2 - $half}]
    foreach {layer width} [list $diffusion $band li 0.4] {
        wire $layer $width $xa $ya $xb $ya
        wire $layer $width $xa $yb $xb $yb
        wire $layer $width $xa $ya $xa $yb
        wire $layer $width $xb $ya $xb $yb
    }

    # Run the m1 band 0.2 um past the diffusion, over the thick-oxide marker that the GDS grows around the tap.
    set edge 0.2
    set inner 0.5
    rect m1 [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y1 + $inner}]
    rect m1 [expr {$x1 - $edge}] [expr {$y2 - $inner}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]
    rect m1 [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x1 + $inner}] [expr {$y2 + $edge}]
    rect m1 [expr {$x2 - $inner}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]

    # Keep the side contacts clear of the corner ones.
    set gap 0.6
    foreach cut [list $contact viali] {
        wire $cut 0.17 [expr {$xa + $gap}] $ya [expr {$xb - $gap}] $ya
        wire $cut 0.17 [expr {$xa + $gap}] $yb [expr {$xb - $gap}] $yb
        wire $cut 0.17 $xa [expr {$ya + $gap}] $xa [expr {$yb - $gap}]
        wire $cut 0.17 $xb [expr {$ya + $gap}] $xb [expr {$yb - $gap}]
    }
}

# Register metal 3 tracks, and draw them once every drop onto them is known
set tracks [dict create]

proc track {name y width} {
    dict set ::tracks $name [list $y $width {}]
}

proc reach {name x} {
    lassign [dict get $::tracks $name] y width reached
    lappend reached $x
    dict set ::tracks $name [list $y $width $reached]
}

proc track_y {name} {
    return [lindex [dict get $::tracks $name] 0]
}

proc draw_tracks {} {
    dict for {name value} $::tracks {
        lassign $value y width reached
        set half [expr {$width / 2.0}]
        rect m3 [um [expr {max(0.0, [tcl::mathfunc::min {*}$reached] - 0.3)}]] [um [expr {$y - $half}]] \
            [um [expr {[tcl::mathfunc::max {*}$reached] + 0.3}]] [um [expr {$y + $half}]]
    }
}

# Run metal 2 from (x, y) to a track and drop a via onto it
proc drop {name x y} {
    set track_y [track_y $name]
    set low [expr {min($y, $track_y) - 0.3}]
    set high [expr {max($y, $track_y) + 0.3}]
    rect m2 [um [expr {$x - 0.15}]] [um $low] [um [expr {$x + 0.15}]] [um $high]
    via m2 m3 [expr {$x - 0.2}] [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
    reach $name $x
}

# Return the rectangle of a label in the edit cell, in um, or fail
proc label_box {name} {
    box values -999999 -999999 -999999 -999999
    findlabel $name
    set rect [box values]
    if {[lindex $rect 0] == -999999} {
        error "[cellname list self] has no label $name"
    }
    lmap value $rect {expr {$value * 0.005}}
}

# Find the x of a margin slot
proc slot_x {slot} {
    expr {3.3 + 0.5 * $slot}
}

# Draw a signal pin and carry it to its margin slot
proc signal_pin {net slot bottom} {
    global column column_y
    set y [expr {$bottom + 1.0}]
    set x [slot_x $slot]
    pin m3 0 $bottom 2 [expr {$bottom + 2}] $net
    via23 1.0 $y
    via12 1.0 $y
    wire m1 0.3 1.0 $y $x $y
    via12 $x $y
    set column($net) $slot
    lappend column_y($net) $y
}

# Draw one net's metal-3 track at height y: each terminal's riser, any metal-4
# straps, and the net's margin column
proc net_track {net y terminals {straps {}}} {
    global column column_y
    set xs {}
    foreach terminal $terminals {
        lassign $terminal kind x start
        if {$kind eq "sd"} {
            via12 $x $start
            wire m2 0.14 $x $start $x $y
        } else {
            wire m1 0.14 $x $start $x $y
            via12 $x $y
        }
        via23 $x $y
        lappend xs $x
    }
    foreach x $straps {
        via34 $x $y
        lappend xs $x
    }
    if {[info exists column($net)]} {
        set x [slot_x $column($net)]
        via23 $x $y
        lappend xs $x
        lappend column_y($net) $y
    }
    set xs [lsort -real $xs]
    rect m3 [um [expr {[lindex $xs 0] - 0.2}]] [um [expr {$y - 0.17}]] [um [expr {[lindex $xs end] + 0.2}]] [um [expr {$y + 0.17}]]
}

# Tie a row device's rail terminals in metal 1, and keep its other terminals
# in the global terminals array under the key prefix, as PREFIX then the net
proc row_terminals {x l w bottom edge toward rail gate_gap nets prefix} {
    global terminals
    lassign $nets left gate right
    set middle [expr {$bottom + $w / 2.0}]
    set via_y [expr {$edge - $toward * 0.16}]
    foreach net [list $left $right] strip [list [expr {$x + 0.145}] [expr {$x + $l + 0.435}]] {
        if {$net in {VCC VSS}} {
            rect m1 [um [expr {$strip - 0.115}]] [um [expr {min($middle, $rail)}]] \
                [um [expr {$strip + 0.115}]] [um [expr {max($middle, $rail)}]]
        } else {
            lappend terminals($prefix$net) [list sd $strip $via_y]
        }
    }
    lappend terminals($prefix$gate) [list gate [expr {$x + 0.29 + $l / 2.0}] [expr {$edge + $toward * $gate_gap}]]
}

# Place one transistor by its diffusion corner
proc row_device {name type w l x bottom topc} {
    if {$type eq "n"} {
        set corner_x $x
        set corner_y [expr {$bottom - ($topc ? 0.13 : 0.44)}]
    } else {
        set corner_x [expr {$x - 0.18}]
        set corner_y [expr {$bottom - ($topc ? 0.31 : 0.50)}]
    }
    set p [sky130::sky130_fd_pr__${type}fet_g5v0d10v5_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p topc $topc
    dict set p botc [expr {1 - $topc}]
    box [um $corner_x]um [um $corner_y]um [um $corner_x]um [um $corner_y]um
    magic::gencell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 $name {*}$p
}

# Place a channel-row transistor, NMOS below the channel and PMOS above it,
# tie its rail terminals and record the others for the channel. The leaf sets
# n_edge, p_edge, vss_rail and vcc_rail.
proc channel_transistor {name type w l x nets} {
    global n_edge p_edge vcc_rail vss_rail
    if {$type eq "n"} {
        lassign [list 1 $n_edge $vss_rail 0.275] toward edge rail gate_gap
        set bottom [expr {$edge - $w}]
    } else {
        lassign [list -1 $p_edge $vcc_rail 0.32] toward edge rail gate_gap
        set bottom $edge
    }
    row_device $name $type $w $l $x $bottom [expr {$toward > 0 ? 1 : 0}]
    row_terminals $x $l $w $bottom $edge $toward $rail $gate_gap $nets ""
}
