# Bias unit array
source [file join [file dirname [info script]] common.tcl]
load niprail_units

# Unit device, 13 / 4 um, no ring of its own; the rows share tap strips
set unit [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set unit w 13
dict set unit l 4
dict set unit guard 0
dict set unit topc 1
dict set unit botc 0

# Array order, top row first: T tail, B bleed, R IREF diode, D bias detector,
# X dummy, P1 over P2 and Q1 over Q2 the brown-out pair tails TAILA and TAILB
# T and B fill a checkerboard that is point symmetric about R, so the tail's
# centroid is R's in both axes. The bleed's odd unit leaves one place of the
# checkerboard to a dummy, two columns west of R, which moves the bleed's
# centroid 0.75 um east. Each brown-out tail is two units in series on a
# diagonal through R, so its centroid is R's too. The detector pairs sit at
# the corners, dummies end every row, and every unit has the same orientation.
set rows {
    {X D B T B T P1 T Q2 T B T B D X}
    {X B T B T X  T R T  B T B T B X}
    {X D B T B T Q1 T P2 T B T B D X}
}
set drains {T TAIL B VOUT R NBIAS D DETECT P1 TAILA P2 TAILA_MID Q1 TAILB Q2 TAILB_MID}
set sources {P1 TAILA_MID Q1 TAILB_MID}
set gates {T NB B NB R NBIAS D NBIAS P1 NB P2 NB Q1 NB Q2 NB}
set pitch 4.9
set row_pitch 18.0
set first 8.0
set last [expr {$first + $pitch * 14}]

# Metal 3 drain buses over each row and metal 2 gate buses above it, relative to the row's centre
set drain_slots {TAIL 3.6 TAILA_MID 2.4 VOUT 1.2 TAILB_MID 0.0 NBIAS -1.2 TAILA -1.2 TAILB -1.2 DETECT -3.6}
set gate_slots {NB 7.4 NBIAS 8.6}

# Metal 4 risers east of the array join each net's buses from row to row
set risers {}
foreach net {NB NBIAS TAIL VOUT DETECT} offset {3.6 4.6 5.6 6.6 7.6} {
    dict set risers $net [expr {$last + $offset}]
}

# The brown-out nets run in metal 4 over the array instead. The middle nodes
# cross from the top row to the bottom one beside R, and TAILA and TAILB run
# down over the last column to their pins on the bottom edge.
set links [dict create TAILA_MID [expr {$first + $pitch * 7}] TAILB_MID [expr {$first + $pitch * 7 + 1.0}] \
    TAILA [expr {$last + 1.0}] TAILB [expr {$last + 2.0}]]

# Pins on the west edge: the row whose bus reaches the edge
set pinned {TAIL 0 DETECT 0 NBIAS 1 VOUT 2}

# Place and wire the units
# The generator puts a device's lower-left corner at the box.
puts "units: placing [llength [concat {*}$rows]] units"
set reached {}
set row 0
foreach order $rows {
    set centre [expr {-$row_pitch * $row}]
    set used {}
    set index 0
    foreach kind $order {
        set x [expr {$first + $pitch * $index}]
        incr index
        box [expr {$x - 2.29}]um [expr {$centre - 6.785}]um [expr {$x - 2.29}]um [expr {$centre - 6.785}]um
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 M$row$index {*}$unit
        set pad [expr {$centre + 6.5}]
        set strip_end [expr {$centre - 6.3}]
        set tap [expr {$centre - 7.7}]
        set drain [expr {$x + 2.145}]
        set source [expr {$x - 2.145}]

        # Run the source strip down to the tap, or up to its bus for an upper series unit
        if {[dict exists $sources $kind]} {
            set net [dict get $sources $kind]
            set bus [expr {$centre + [dict get $drain_slots $net]}]
            via12 $source $bus
            via23 $source $bus
            dict lappend used $net $source
        } else {
            rect m1 [expr {$source - 0.115}] $tap [expr {$source + 0.115}] $strip_end
        }

        # Tie a dummy's drain and gate to its source as well
        if {$kind eq "X"} {
            rect m1 [expr {$drain - 0.115}] $tap [expr {$drain + 0.115}] $strip_end
            rect m1 [expr {$source - 0.115}] [expr {$centre + 6.3}] [expr {$x - 1.9}] [expr {$pad + 0.235}]
            continue
        }

        # Drop the drain onto its bus through stacked vias
        set net [dict get $drains $kind]
        dict lappend used $net $drain
        set bus [expr {$centre + [dict get $drain_slots $net]}]
        via12 $drain $bus
        via23 $drain $bus

        # Run the gate up to its bus
        set gate [expr {$centre + [dict get $gate_slots [dict get $gates $kind]]}]
        rect m1 [expr {$x - 0.25}] $pad [expr {$x + 0.25}] $gate
        vias m1 m2 [expr {$x - 0.2}] [expr {$gate - 0.2}] [expr {$x + 0.2}] [expr {$gate + 0.2}]
    }

    # Draw the tap strip, VSS, below the row
    set y [expr {$centre - 8}]
    rect mvpsubdiff 5 [expr {$y - 0.5}] [expr {$last + 3}] [expr {$y + 0.5}]
    rect mvpsubdiffcont 5.3 [expr {$y - 0.2}] [expr {$last + 2.7}] [expr {$y + 0.2}]
    rect li 5.2 [expr {$y - 0.3}] [expr {$last + 2.8}] [expr {$y + 0.3}]
    rect mcon 5.3 [expr {$y - 0.2}] [expr {$last + 2.7}] [expr {$y + 0.2}]
    rect m1 3 [expr {$y - 0.3}] [expr {$last + 2.8}] [expr {$y + 0.3}]

    # Draw the gate buses out to their risers, NB of the top row out to its pin
    dict for {net offset} $gate_slots {
        set y [expr {$centre + $offset}]
        set riser [dict get $risers $net]
        set west [expr {$net eq "NB" && $row == 0 ? 0.4 : $first - 2.5}]
        rect m2 $west [expr {$y - 0.3}] [expr {$riser + 0.3}] [expr {$y + 0.3}]
        via23 $riser $y
        via34 $riser $y
        rect m3 [expr {$riser - 0.3}] [expr {$y - 0.25}] [expr {$riser + 0.3}] [expr {$y + 0.25}]
        dict lappend reached $net $y
    }

    # Draw the drain buses that the row uses; a brown-out bus runs only from its
    # units to its metal 4 link
    dict for {net xs} $used {
        set y [expr {$centre + [dict get $drain_slots $net]}]
        if {[dict exists $links $net]} {
            set link [dict get $links $net]
            set xs [concat $xs $link]
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.4}]
            via34 $link $y
            dict lappend reached $net $y
            continue
        }
        set riser [dict get $risers $net]
        set west [expr {[dict exists $pinned $net] && [dict get $pinned $net] == $row ? 2 : $first - 2.5}]
        rect m3 $west [expr {$y - 0.4}] [expr {$riser + 0.3}] [expr {$y + 0.4}]
        via34 $riser $y
        dict lappend reached $net $y
        if {$west == 2} {
            pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] $net
        }
    }
    incr row
}

# Draw the risers and the brown-out links
set bottom [expr {-$row_pitch * ([llength $rows] - 1) - 8.5}]
dict for {net ys} $reached {
    if {[dict exists $links $net]} {
        set x [dict get $links $net]
        if {$net in {TAILA TAILB}} {
            lappend ys [expr {$bottom + 0.3}]
        }
    } else {
        set x [dict get $risers $net]
    }
    rect m4 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# Draw the brown-out tail pins on the bottom edge, below their links
foreach net {TAILA TAILB} {
    set x [dict get $links $net]
    pin m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 2}] $net
}

# Draw the NB pin on the top row's gate bus
set y [dict get $gate_slots NB]
vias m2 m3 0.6 [expr {$y - 0.4}] 1.4 [expr {$y + 0.4}]
pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] NB

# Join the tap strips at the west edge and draw the VSS pin beside the top one
set bottom_tap [expr {-$row_pitch * ([llength $rows] - 1) - 8}]
rect m1 3 [expr {$bottom_tap - 0.3}] 4 -7.7
vias m1 m3 3 -8.8 4 -7.2
rect m3 2 -9 4 -7
pin m3 0 -9 2 -7 VSS

writeall force
quit -noprompt
