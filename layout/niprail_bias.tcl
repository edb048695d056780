# Bias switch layout
source [file join [file dirname [info script]] common.tcl]

load niprail_bias

# Paint a horizontal track of a given width whose ends are exactly x1 and x2
proc track {layer width x1 x2 y} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Paint a via between two adjacent metals with its metal pads
proc via {from to x1 y1 x2 y2} {
    set pad 0.06
    rect $from [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    rect $to [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    vias $from $to $x1 $y1 $x2 $y2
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

# Pin rows, each with an m2 line running east from its pin
set rows {VSS 2 IREF 7 NBIAS 11 NB 15 EN_REF 19 EN_H 23 EN_B 27}
foreach {net y} $rows {
    set row($net) $y
    if {$net eq "VSS"} {
        pin m3 0 0 2 4 VSS
    } else {
        pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] $net
    }
    via m2 m3 0.6 [expr {$y - 0.4}] 1.6 [expr {$y + 0.4}]
}

# Substrate ring on VSS
set ring {2.4 1.0 11.6 28.6}
tap_ring mvpsubdiff mvpsubdiffcont {*}$ring
set xa [expr {[lindex $ring 0] + 0.3}]
set xb [expr {[lindex $ring 2] - 0.3}]
track m2 0.8 0.4 [expr {$xa + 0.2}] $row(VSS)
via m1 m2 [expr {$xa - 0.13}] [expr {$row(VSS) - 0.3}] [expr {$xa + 0.13}] [expr {$row(VSS) + 0.3}]

# Switches: name, x, width, diffusion bottom, gate, west and east terminals
set length 0.5
set switches {
    XMsw    5.0  4 13.5 EN_REF IREF  NBIAS
    XMpass  7.5  1 20.5 EN_H   NBIAS NB
    XMshunt 10.0 1 24.5 EN_B   NB    VSS
}
set half_pitch [expr {($length + 0.29) / 2.0}]
foreach {name x width bottom gate west east} $switches {
    set p [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
    dict set p w $width
    dict set p l $length
    dict set p guard 0
    dict set p botc 0

    # Place the device; without a bottom gate contact its poly ends 0.13 um under the diffusion
    set left [expr {$x - $half_pitch - 0.145}]
    set low [expr {$bottom - 0.13}]
    box ${left}um ${low}um ${left}um ${low}um
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name {*}$p

    # Run the gate contact up to its row
    set top [expr {$bottom + $width}]
    set y $row($gate)
    rect m1 [expr {$x - 0.2}] [expr {$top + 0.16}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    via m1 m2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    track m2 0.8 0.4 [expr {$x + 0.2}] $y

    # Run each strip down to its row, or the VSS strip east into the ring
    foreach {net side} [list $west -1 $east 1] {
        set strip [expr {$x + $side * $half_pitch}]
        if {$net eq "VSS"} {
            rect m1 $strip [expr {$bottom + 0.2}] [expr {$xb + 0.2}] [expr {$top - 0.2}]
            continue
        }
        set y $row($net)
        rect m1 [expr {$strip - 0.115}] [expr {$y - 0.3}] [expr {$strip + 0.115}] [expr {$bottom + 0.1}]
        via m1 m2 [expr {$strip - 0.13}] [expr {$y - 0.2}] [expr {$strip + 0.13}] [expr {$y + 0.2}]
        track m2 0.8 0.4 [expr {$strip + 0.2}] $y
    }
    puts "bias: $name placed and wired"
}

writeall force
quit -noprompt
