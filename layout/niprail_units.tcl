# Bias unit row
source [file join [file dirname [info script]] common.tcl]
load niprail_units

# Unit device, 13 / 4 um, no ring of its own; the rows share tap strips
set unit [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set unit w 13
dict set unit l 4
dict set unit guard 0
dict set unit topc 1
dict set unit botc 0

# Row order, mirrored between the rows about the centre of the array:
# T tail, B bleed, R IREF diode, D bias detector, X dummy
set rows {
    {X T B T B T D B T R T B D T B T B T B X}
    {X B T B T B D T B T B T D B T B T B T X}
}
set drains {T TAIL B VOUT R NBIAS D DETECT}
set gates {T NB B NB R NBIAS D NBIAS}
set pitch 4.9
set first 8.0
set last [expr {$first + $pitch * 19}]

# Drain buses between the rows, also the pins
set buses {TAIL -11 VOUT -15 NBIAS -19 DETECT -23}
foreach {net y} $buses {
    pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] $net
    rect m3 2 [expr {$y - 1}] [expr {$last + 7}] [expr {$y + 1}]
}

# Gate buses above row A and below row B
set gate_buses [dict create A {NB 9 NBIAS 11} B {NB -43.5 NBIAS -45.5}]
dict for {row pairs} $gate_buses {
    foreach {net y} $pairs {
        rect m2 [expr {$net eq "NB" && $row eq "A" ? 0.4 : 5}] [expr {$y - 0.5}] [expr {$last + 6.1}] [expr {$y + 0.5}]
    }
}

# Tap strips, VSS, beside each row
foreach y {-8 -26.5} {
    rect mvpsubdiff 5 [expr {$y - 0.5}] [expr {$last + 3}] [expr {$y + 0.5}]
    rect mvpsubdiffcont 5.3 [expr {$y - 0.2}] [expr {$last + 2.7}] [expr {$y + 0.2}]
    rect li 5.2 [expr {$y - 0.3}] [expr {$last + 2.8}] [expr {$y + 0.3}]
    rect mcon 5.3 [expr {$y - 0.2}] [expr {$last + 2.7}] [expr {$y + 0.2}]
    rect m1 3 [expr {$y - 0.3}] [expr {$last + 2.8}] [expr {$y + 0.3}]
}

# Place and wire the units; row B is turned over, gate at the bottom, and
# takes its drains from the left strip so that its drain risers never share
# a column with row A's. The generator puts a device's lower-left corner at
# the box.
foreach order $rows row {A B} centre {0 -34.5} {
    set sign [expr {$row eq "A" ? 1 : -1}]
    if {$row eq "B"} {
        dict set unit topc 0
        dict set unit botc 1
    }
    set tap [expr {$row eq "A" ? -7.7 : -26.8}]
    set index 0
    foreach kind $order {
        set x [expr {$first + $pitch * $index}]
        incr index
        box [expr {$x - 2.29}]um [expr {$centre - 6.785}]um [expr {$x - 2.29}]um [expr {$centre - 6.785}]um
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 M$row$index {*}$unit
        set pad [expr {$centre + $sign * 6.5}]
        set strip_end [expr {$centre - $sign * 6.3}]
        set drain [expr {$x + $sign * 2.145}]
        set source [expr {$x - $sign * 2.145}]

        # Source strip to the tap, overlapping the device's own strip
        rect m1 [expr {$source - 0.115}] [expr {min($strip_end, $tap)}] [expr {$source + 0.115}] [expr {max($strip_end, $tap)}]
        if {$kind eq "X"} {
            rect m1 [expr {$drain - 0.115}] [expr {min($strip_end, $tap)}] [expr {$drain + 0.115}] [expr {max($strip_end, $tap)}]
            set edge [expr {$centre + $sign * 6.3}]
            rect m1 [expr {min($source - 0.115, $x - $sign * 1.9)}] [expr {min($pad, $edge) - 0.235 * ($sign < 0)}] \
                [expr {max($source + 0.115, $x - $sign * 1.9)}] [expr {max($pad, $edge) + 0.235 * ($sign > 0)}]
            continue
        }

        # Drain down (or up) to its bus in metal 2
        set via [expr {$centre - $sign * 6.14}]
        rect m1 [expr {$drain - 0.185}] [expr {$via - 0.21}] [expr {$drain + 0.185}] [expr {$via + 0.21}]
        vias m1 m2 [expr {$drain - 0.16}] [expr {$via - 0.16}] [expr {$drain + 0.16}] [expr {$via + 0.16}]
        set bus [dict get $buses [dict get $drains $kind]]
        rect m2 [expr {$drain - 0.2}] [expr {min($via, $bus)}] [expr {$drain + 0.2}] [expr {max($via, $bus)}]
        vias m2 m3 [expr {$drain - 0.2}] [expr {$bus - 0.2}] [expr {$drain + 0.2}] [expr {$bus + 0.2}]

        # Gate up (or down) to its bus
        set gate [dict get [dict get $gate_buses $row] [dict get $gates $kind]]
        rect m1 [expr {$x - 0.25}] [expr {min($pad, $gate)}] [expr {$x + 0.25}] [expr {max($pad, $gate)}]
        vias m1 m2 [expr {$x - 0.2}] [expr {$gate - 0.2}] [expr {$x + 0.2}] [expr {$gate + 0.2}]
    }
}

# Join the gate buses of the two rows at the east end, NBIAS also to its drain bus
foreach net {NB NBIAS} x [list [expr {$last + 3.9}] [expr {$last + 5.4}]] {
    set top [dict get [dict get $gate_buses A] $net]
    set bottom [dict get [dict get $gate_buses B] $net]
    rect m1 [expr {$x - 0.3}] [expr {$bottom - 0.5}] [expr {$x + 0.3}] [expr {$top + 0.5}]
    foreach y [list $top $bottom] {
        vias m1 m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
set x [expr {$last + 5.4}]
vias m1 m3 [expr {$x - 0.2}] -19.2 [expr {$x + 0.2}] -18.8

# NB and VSS pins at the west edge
vias m2 m3 0.6 8.6 1.4 9.4
pin m3 0 8 2 10 NB
rect m1 3 -26.8 4 17
vias m1 m3 3 13.5 4 16.5
rect m3 2 13 4 17
pin m3 0 13 2 17 VSS

writeall force
quit -noprompt
