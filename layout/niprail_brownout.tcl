# Brown-out comparators
source [file join [file dirname [info script]] common.tcl]
load niprail_brownout

# Set the floor plan
# The leaf fills the corner west of the control leaf and the supervisor, so it
# is an L: the lower part is as tall as the control leaf and east wide, the
# upper part only 30 um wide. From the bottom: the input pairs with the starve
# units, the logic tier, the deglitch capacitors, then the mirror array with
# COFF above it. Metal 4 lanes west of x = 16 join the parts. The Miller
# array's pins cross the lower 10.3 um in metal 4, so metal 4 stays above that.
# Each east pin lies level with what it joins across the control leaf: that
# leaf's own pin, or a free row of the channel below the output strap. X_OUT
# slews on half the pair's tail current, so its wiring is kept short and away
# from X_MIR: its lane has no neighbour within 1.5 um on the A side, and its
# buses reach only from the lane to the units that they join.
set east 48.5
set top 105.35
set floor 10.3
set pin_x [expr {$east - 2.0}]
set lanes {
    A_MIR 2.9 A_HYS 3.9 A_OUT 5.9 VCC 8.9 VSS 9.9 TAILB 10.9 TAILA 11.9
    OFF 12.9 B_MIR 13.9 B_HYS 14.9 B_OUT 15.9
}
proc lane {net} {
    dict get $::lanes $net
}

# Place a generated device with its lower-left corner at (x, y) and return its centre
proc device {kind name x y settings} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p guard 0
    foreach {key value} $settings {
        dict set p $key $value
    }
    box [um $x]um [um $y]um [um $x]um [um $y]um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    set scale [cif scale out]
    lassign [lmap v [box values] {expr {round($v * $scale * 1000) / 1000.0}}] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Paint a tap strip with its contacts and metal 1
proc tap_strip {tap x1 x2 y} {
    rect $tap [um $x1] [um [expr {$y - 0.25}]] [um $x2] [um [expr {$y + 0.25}]]
    rect locali [um [expr {$x1 + 0.12}]] [um [expr {$y - 0.165}]] [um [expr {$x2 - 0.12}]] [um [expr {$y + 0.165}]]
    rect ${tap}cont [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
    rect mcon [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
    rect m1 [um $x1] [um [expr {$y - 0.3}]] [um $x2] [um [expr {$y + 0.3}]]
}

# Stack vias from one metal to another at a point
# A metal 3 landing gets a 0.5 um square, because two via pads alone are under
# the metal 3 minimum area.
proc stack {from to x y} {
    set metals {m1 m2 m3 m4}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set level $low} {$level < $high} {incr level} {
        switch [lindex $metals $level] {
            m1 {via12 $x $y}
            m2 {via23 $x $y}
            m3 {via34 $x $y}
        }
    }
    if {$low < 2 && $high > 2} {
        rect m3 [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
    }
}

# Join a strip to an m2 line through a tall via
proc strip_via {x y} {
    via m1 m2 [expr {$x - 0.13}] [expr {$y - 0.49}] [expr {$x + 0.13}] [expr {$y + 0.49}]
}

puts "brownout: placing the input pairs"

# Input pairs, fingers dummy REF IN IN REF dummy on one diffusion (ABBA)
# Pair A has its gate contacts on top and pair B, turned over, below, so the
# two share the VSS tap between them. The dummies' gates run to that tap.
set pair_l 4.0
set pair_w 6.5
set pair_pitch [expr {$pair_l + 0.29}]
set pair_left 2.0
set tap_y 10.25
set pairs {
    A {y 0.06 topc 1 botc 0 side 1}
    B {y 13.06 topc 0 botc 1 side -1}
}
set strip_nets {MIR MIR TAIL OUT TAIL MIR MIR}
set gate_nets {VSS REF TAP TAP REF VSS}
dict for {channel spec} $pairs {
    set settings [list w $pair_w l $pair_l nf 6 topc [dict get $spec topc] botc [dict get $spec botc]]
    lassign [device nfet_g5v0d10v5 M${channel}PAIR $pair_left [dict get $spec y] $settings] cx cy
    set side [dict get $spec side]
    set edge [expr {$cy + $side * $pair_w / 2.0}]

    # Draw the strip lines, MIR nearest the gates and OUT farthest
    set line(MIR) [expr {$cy + $side * 2.2}]
    set line(TAIL) $cy
    set line(OUT) [expr {$cy - $side * 2.2}]
    set first [expr {$cx - 3 * $pair_pitch}]
    set last [expr {$cx + 3 * $pair_pitch}]
    set out_lane [lane ${channel}_OUT]
    set extent(MIR) [list $first $last]
    set extent(TAIL) [list [expr {$cx - $pair_pitch}] [expr {$cx + $pair_pitch}]]
    set extent(OUT) [list [expr {min($cx, $out_lane)}] [expr {max($cx, $out_lane)}]]
    foreach net {MIR TAIL OUT} {
        lassign $extent($net) from to
        bar m2 1.2 [um [expr {$from - 0.3}]] [um [expr {$to + 0.3}]] [um $line($net)]
        dict set pair_line $channel $net $line($net)
    }
    for {set k 0} {$k <= 6} {incr k} {
        strip_via [um [expr {$first + $k * $pair_pitch}]] $line([lindex $strip_nets $k])
    }

    # Draw the gate buses, REF nearer the pair, and the gate stubs
    set bus(REF) [expr {$edge + $side * 1.225}]
    set bus(TAP) [expr {$edge + $side * 2.325}]
    set pad [expr {$edge + $side * 0.16}]
    foreach net {REF TAP} {
        bar m2 0.6 [um [expr {$cx - 2 * $pair_pitch - 0.3}]] 28.2 [um $bus($net)]
        dict set pair_bus $channel $net $bus($net)
    }
    for {set f 0} {$f < 6} {incr f} {
        set x [um [expr {$cx + ($f - 2.5) * $pair_pitch}]]
        set net [lindex $gate_nets $f]
        set end [expr {$net eq "VSS" ? $tap_y : $bus($net) + $side * 0.3}]
        rect m1 [um [expr {$x - 0.2}]] [um [expr {min($pad, $end)}]] [um [expr {$x + 0.2}]] [um [expr {max($pad, $end)}]]
        if {$net ne "VSS"} {
            via m1 m2 [expr {$x - 0.13}] [um [expr {$bus($net) - 0.17}]] [expr {$x + 0.13}] [um [expr {$bus($net) + 0.17}]]
        }
    }
}
tap_strip mvpsubdiff 1.45 28.2 $tap_y

puts "brownout: placing the starve units"

# Starve units on NB: MASTARVE, MOFFSTARVE and MBSTARVE, 13 / 4 um each
set unit_y 0.86
set unit_nets {A_STARVE OFF_STARVE B_STARVE}
set unit_drain {}
foreach name {MASTARVE MOFFSTARVE MBSTARVE} net $unit_nets index {0 1 2} {
    set x [expr {28.6 + 4.9 * $index}]
    lassign [device nfet_g5v0d10v5 $name $x $unit_y {w 13 l 4 topc 1 botc 0}] cx cy
    set source [um [expr {$cx - 2.145}]]
    set drain [um [expr {$cx + 2.145}]]
    dict set unit_drain $net $drain

    # Run the source down to the tap, the drain up to metal 4 and the gate to NB
    rect m1 [expr {$source - 0.115}] 0.35 [expr {$source + 0.115}] [expr {$cy - 6.3}]
    stack m1 m4 $drain 12.4
    rect m1 [expr {$cx - 0.2}] [expr {$cy + 6.66}] [expr {$cx + 0.2}] 15.8
    via12 $cx 15.5
}
tap_strip mvpsubdiff 28.4 46.3 0.35
bar m2 0.6 28.6 $east 15.5

puts "brownout: placing the logic tier"

# Logic tier: the NMOS row and the PMOS row face one channel of metal 3 tracks
set vss_rail 21.25
set n_edge 24.9
set first_track 25.6
set p_edge 34.1
set vcc_rail 36.8

# Place one comparator's logic from x, X standing for A or B
proc comparator_logic {channel x} {
    foreach {p n l} [string map [list X $channel] {
        {MXOFF 1 0.5 {VCC READY X_OUT}} {MXGOFF 1 0.5 {X_GOOD OFF VSS}} 0.5
        {MXHSW 1 0.5 {X_OUT X_GOOD X_HYS}} {MXHOFF 1 0.5 {X_HOLD OFF VSS}} 0.5
        {MXGAIN 1 1 {VCC X_OUT X_GOOD}} {MXSINK 3 4 {VSS NB X_GOOD}} 4
        {MXLP 2 0.5 {VCC X_GOOD X_LOW}} {MXLN 1 0.5 {VSS X_GOOD X_LOW}} 0.5
        {MXDP 2 0.5 {VCC X_LOW X_HOLD}} {MXDN 1 0.5 {X_HOLD X_LOW X_STARVE}} 0.5
        {MXFP 2 1 {VCC X_HOLD X_LATE}} {MXFN 1 1 {VSS X_HOLD X_LATE}} 1
        {MXSP 2 0.5 {VCC X_LATE X_SURE}} {MXSN 1 0.5 {VSS X_LATE X_SURE}} 0.5
        {MXNP1 2 0.5 {VCC X_SURE BO_X}} {MXNN1 2 0.5 {BO_X X_SURE X_NAND}} 0.5
        {MXNP2 2 0.5 {BO_X EN_H VCC}} {MXNN2 2 0.5 {X_NAND EN_H VSS}} 0.5
    }] {
        lassign $p name w length nets
        channel_transistor $name p $w $length $x $nets
        lassign $n name w length nets
        channel_transistor $name n $w $length $x $nets
        set x [expr {$x + $l + 0.88}]
    }
    return $x
}
set x [comparator_logic A 2.5]
channel_transistor MOFFP p 2 0.5 $x {VCC EN_H OFF}
channel_transistor MOFFN n 1 0.5 $x {OFF EN_H OFF_STARVE}
set x [expr {$x + 1.38}]
channel_transistor MREADYP p 2 1 $x {VCC OFF READY}
channel_transistor MREADYN n 1 1 $x {VSS OFF READY}
comparator_logic B [expr {$x + 1.88}]

puts "brownout: routing the tier"

# Route the channel, counting tracks up from the NMOS row
# A net whose stub meets another net's stub at the same x from the PMOS row
# takes the lower track, which fixes the order of OFF_STARVE, OFF and READY,
# and of X_STARVE, X_HOLD and X_OUT.
foreach {net track straps} [list \
    A_HYS 0 [lane A_HYS]  NB 0 30.0  B_LOW 0 {}  B_LATE 0 {}  B_NAND 0 {} \
    A_LOW 1 {}  A_LATE 1 {}  A_NAND 1 {}  OFF_STARVE 1 [dict get $unit_drain OFF_STARVE] \
    A_STARVE 2 [dict get $unit_drain A_STARVE]  B_SURE 2 {} \
    A_HOLD 3 17.5  B_STARVE 3 [dict get $unit_drain B_STARVE] \
    A_OUT 4 [lane A_OUT]  A_SURE 4 {}  EN_H 4 {} \
    B_HYS 5 [lane B_HYS] \
    BO_A 6 {}  B_HOLD 6 30.5 \
    OFF 7 [lane OFF] \
    A_GOOD 8 {}  B_GOOD 8 {} \
    READY 9 {} \
    B_OUT 10 [lane B_OUT] \
    BO_B 11 {} \
] {
    set y [expr {$first_track + 0.7 * $track}]
    dict set track_y $net $y
    net_track $net $y $terminals($net) $straps
}

# Run BO_A and BO_B from their tracks west to columns down to the bottom edge
foreach net {BO_A BO_B} x {0.55 1.25} {
    set y [dict get $track_y $net]
    set west [tcl::mathfunc::min {*}[lmap terminal $terminals($net) {lindex $terminal 1}]]
    rect m3 [expr {$x - 0.2}] [um [expr {$y - 0.17}]] [um $west] [um [expr {$y + 0.17}]]
    via23 $x $y
    rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [um [expr {$y + 0.185}]]
    pin m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 2 $net
}

# Run EN_H east of the tier and up to its pin
set y [dict get $track_y EN_H]
rect m3 37.5 [um [expr {$y - 0.17}]] 41.2 [um [expr {$y + 0.17}]]
via23 41.0 $y
wire m2 0.28 41.0 $y 41.0 37.0
via23 41.0 37.0
rect m3 40.8 36.6 $east 37.4
pin m3 $pin_x 36.0 $east 38.0 EN_H

puts "brownout: drawing the tier's rails and well"

# Draw the tier's rails, VSS out to the east margin and VCC to its pin column
tap_strip mvpsubdiff 2.0 39.2 $vss_rail
rect m1 0.2 [expr {$vss_rail - 0.45}] 46.3 [expr {$vss_rail + 0.45}]
tap_strip mvnsubdiff 2.4 38.9 $vcc_rail
rect m1 2.0 [expr {$vcc_rail - 0.4}] 43.6 [expr {$vcc_rail + 0.4}]
rect nwell 1.9 [expr {$p_edge - 0.5}] 39.5 [expr {$vcc_rail + 0.7}]

puts "brownout: placing the deglitch capacitors"

# Place CA and CB side by side above the tier, east of the lanes, their bottom
# plates abutting. The generator puts the bottom plate's lower-left corner at
# the box.
set mim_y 38.2
set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set mim w 10
dict set mim l 10
foreach name {CA CB} x {16.4 28.26} {
    box ${x}um ${mim_y}um ${x}um ${mim_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$mim
}

# Strap the top plates down to their hold tracks, and tie the bottom plates to the VSS lane
foreach net {A_HOLD B_HOLD} x {17.5 30.5} {
    rect m4 [expr {$x - 0.3}] [expr {[dict get $track_y $net] - 0.3}] [expr {$x + 0.3}] [expr {$mim_y + 1.5}]
}
rect m3 [expr {[lane VSS] - 0.3}] 43.0 16.8 44.0
via34 [lane VSS] 43.5

puts "brownout: placing the clamps"

# Place MACLAMP and MBCLAMP between CA's top and the mirror well, over a tap of
# their own, and join them to the lanes that pass: gate to X_MIR, source to
# X_OUT and drain to VCC. They stand 3 um above CA, because CA's MIM must keep
# 1.34 um from unrelated metal 3.
set clamp_tap 50.4
set clamp_y 51.5
set rows_y {source 51.75 drain 52.25 gate 53.6}
foreach {channel x} {A 6.2 B 13.8} {
    row_device M${channel}CLAMP n 1 1 $x $clamp_y 1
    set left [expr {$x + 0.145}]
    set right [expr {$x + 1.435}]
    set gate [expr {$x + 0.79}]
    lassign [expr {$channel eq "A" ? [list $left $right] : [list $right $left]}] source drain
    foreach {terminal strip net} [list source $source ${channel}_OUT drain $drain VCC] {
        set y [dict get $rows_y $terminal]
        via12 $strip $y
        wire m2 0.3 $strip $y [lane $net] $y
        stack m2 m4 [lane $net] $y
    }
    set y [dict get $rows_y gate]
    rect m1 [expr {$gate - 0.2}] [expr {$clamp_y + 1.16}] [expr {$gate + 0.2}] [expr {$y + 0.2}]
    via12 $gate $y
    wire m2 0.3 $gate $y [lane ${channel}_MIR] $y
    stack m2 m4 [lane ${channel}_MIR] $y
}
tap_strip mvpsubdiff 5.6 15.8 $clamp_tap
stack m1 m4 [lane VSS] $clamp_tap

puts "brownout: placing the mirror array"

# Mirror units, pfet 4 / 8 um, in one well: mirror A in the lower three rows
# and mirror B in the upper three, each common centroid about its own HYS unit.
# D diode, M output, H hysteresis, X dummy with every terminal on VCC.
set rows {
    {X D M} {M H D} {D M X}
    {X D M} {M H D} {D M X}
}
set unit_pitch 8.94
set row_pitch 5.0
set array_x 1.0
set array_y 56.6
set unit_drain_net {D MIR M OUT H HYS}
set slots {VCC -1.9 OUT -1.15 HYS -0.2 MIR 1.3}
set split 1.6
set row_index 0
foreach order $rows {
    set channel [expr {$row_index < 3 ? "A" : "B"}]
    set y0 [expr {$array_y + $row_pitch * $row_index + ($row_index < 3 ? 0 : $split)}]
    set cy [expr {$y0 + 2.49}]
    set used {}
    set column_index 0
    foreach kind $order {
        set x0 [expr {$array_x + $unit_pitch * $column_index}]
        set cx [expr {$x0 + 4.47}]
        incr column_index
        device pfet_g5v0d10v5 M$channel$row_index$column_index $x0 $y0 {w 4 l 8 topc 1 botc 0}

        # Tie the source to the VCC bus and take the gate down to its bus
        set source [um [expr {$cx - 4.145}]]
        set drain [um [expr {$cx + 4.145}]]
        set gate [um [expr {$cx + 2.0}]]
        via12 $source [expr {$cy - 1.9}]
        rect m1 [expr {$gate - 0.13}] [um [expr {$cy + 1.98}]] [expr {$gate + 0.13}] [um [expr {$cy + 2.3}]]
        via12 $gate [expr {$cy + 2.14}]
        if {$kind eq "X"} {
            via12 $drain [expr {$cy - 1.9}]
            wire m2 0.26 $gate [expr {$cy + 2.14}] $gate [expr {$cy - 1.9}]
            continue
        }
        wire m2 0.26 $gate [expr {$cy + 2.14}] $gate [expr {$cy + 1.3}]
        via23 $gate [expr {$cy + 1.3}]
        dict lappend used MIR $gate

        # Drop the drain onto its bus
        set net [dict get $unit_drain_net $kind]
        set y [expr {$cy + [dict get $slots $net]}]
        via12 $drain $y
        via23 $drain $y
        dict lappend used $net $drain
    }

    # Draw the row's buses, each from its lane to the units that it joins
    bar m2 0.4 0.6 28.2 [um [expr {$cy - 1.9}]]
    stack m2 m4 [lane VCC] [expr {$cy - 1.9}]
    dict for {net xs} $used {
        set y [expr {$cy + [dict get $slots $net]}]
        set lane_x [lane ${channel}_$net]
        set width [expr {$net eq "MIR" ? 0.5 : 0.3}]
        if {$net eq "MIR"} {
            set xs {0.9 27.9}
        }
        bar m3 $width [um [expr {min($lane_x, [tcl::mathfunc::min {*}$xs]) - 0.3}]] [um [expr {max($lane_x, [tcl::mathfunc::max {*}$xs]) + 0.3}]] [um $y]
        via34 $lane_x $y
    }
    incr row_index
}

# Draw the array's well and its VCC taps below, between and above the mirrors
set array_top [expr {$array_y + $row_pitch * [llength $rows] + $split}]
rect nwell 0.4 55.0 28.4 [expr {$array_top + 1.6}]
foreach y [list 55.75 [expr {$array_y + 3 * $row_pitch + 0.8}] [expr {$array_top + 0.9}]] {
    tap_strip mvnsubdiff 1.0 27.8 $y
    stack m1 m4 [lane VCC] $y
}

puts "brownout: placing COFF"

# Place COFF above the array, east of the tail lanes
set coff_y [expr {$array_top + 2.4}]
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 14
dict set p l 14
box 13.6um ${coff_y}um 13.6um ${coff_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 COFF {*}$p

# Join the top plate to the OFF lane, and the bottom plate to the VSS lane
rect m4 [expr {[lane OFF] - 0.25}] [expr {$coff_y + 6.0}] 15.0 [expr {$coff_y + 7.0}]
rect m3 [expr {[lane VSS] - 0.3}] [expr {$coff_y + 1.0}] 14.0 [expr {$coff_y + 2.0}]
via34 [lane VSS] [expr {$coff_y + 1.5}]

puts "brownout: joining the pairs to the lanes"

# Join the lanes to the pairs' lines; pair A lies below the metal 4 floor, so
# its lanes end at the floor and go on down in metal 3
set drop [expr {$floor + 0.7}]
foreach {net channel kind} {A_MIR A MIR A_OUT A OUT TAILA A TAIL B_MIR B MIR B_OUT B OUT TAILB B TAIL} {
    set x [lane $net]
    set y [dict get $pair_line $channel $kind]
    if {$channel eq "A"} {
        via34 $x $drop
        wire m3 0.3 $x $drop $x $y
        via23 $x $y
    } else {
        stack m2 m4 $x $y
    }
}

# Draw the lanes from their lowest to their highest joint
set reach [dict create \
    A_MIR [list $drop [expr {$array_y + 2.49 + 1.3 + 2 * $row_pitch}]] \
    A_OUT [list $drop [expr {$array_y + 2.49 - 1.15 + 2 * $row_pitch}]] \
    A_HYS [list [dict get $track_y A_HYS] [expr {$array_y + 2.49 - 0.2 + $row_pitch}]] \
    VCC [list $vcc_rail [expr {$array_top + 0.9}]] \
    VSS [list $vss_rail [expr {$coff_y + 1.5}]] \
    TAILB [list [dict get $pair_line B TAIL] $top] \
    TAILA [list $drop $top] \
    OFF [list [dict get $track_y OFF] [expr {$coff_y + 7.0}]] \
    B_MIR [list [dict get $pair_line B MIR] [expr {$array_y + $split + 2.49 + 1.3 + 5 * $row_pitch}]] \
    B_OUT [list [dict get $pair_line B OUT] [expr {$array_y + $split + 2.49 - 1.15 + 5 * $row_pitch}]] \
    B_HYS [list [dict get $track_y B_HYS] [expr {$array_y + $split + 2.49 - 0.2 + 4 * $row_pitch}]] \
]
dict for {net span} $reach {
    lassign $span low high
    set x [lane $net]
    rect m4 [um [expr {$x - 0.25}]] [um [expr {$low - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {min($high + 0.25, $top)}]]
}

# Draw the tail pins on the top edge, toward the unit row
foreach net {TAILA TAILB} {
    set x [lane $net]
    pin m4 [expr {$x - 0.3}] [expr {$top - 2.0}] [expr {$x + 0.3}] $top $net
}

# Tie the lanes VCC and VSS to the tier's rails, and the pairs' tap up to the
# VSS rail west of the pairs
stack m1 m4 [lane VCC] $vcc_rail
stack m1 m4 [lane VSS] $vss_rail
rect m1 1.45 $tap_y 1.75 $vss_rail

puts "brownout: routing the east pins"

# Join the REF buses in metal 3 and run VREF east to its pin
set ref_x 27.0
set ref_low [dict get $pair_bus A REF]
set ref_high 13.7
via23 $ref_x $ref_low
via23 $ref_x [dict get $pair_bus B REF]
wire m3 0.3 $ref_x $ref_low $ref_x $ref_high
rect m3 [expr {$ref_x - 0.15}] 13.3 $east 14.1
pin m3 $pin_x 13.3 $east 14.1 VREF

# Run TAPA and TAPB east in metal 3 under the starve units, then up the east
# margin in metal 4 to their pins
foreach {net tap x y} [list TAPA [dict get $pair_bus A TAP] 45.0 23.0 TAPB [dict get $pair_bus B TAP] 44.0 49.0] {
    via23 27.9 $tap
    if {$net eq "TAPA"} {
        rect m3 27.7 [um [expr {$tap - 0.25}]] [expr {$x + 0.25}] [um [expr {$tap + 0.25}]]
        wire m3 0.5 $x $tap $x 11.0
        via34 $x 11.0
        set low 11.0
    } else {
        rect m3 27.7 [um [expr {$tap - 0.2}]] [expr {$x + 0.2}] [um [expr {$tap + 0.2}]]
        via34 $x $tap
        set low $tap
    }
    wire m4 0.5 $x $low $x $y
    via34 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.4}] $east [expr {$y + 0.4}]
    pin m3 $pin_x [expr {$y - 1.0}] $east [expr {$y + 1.0}] $net
}

# Run NB east on its bus to its pin
via23 [expr {$east - 1.0}] 15.5
pin m3 $pin_x 15.1 $east 15.9 NB

# Take NB from its bus up to its track
stack m2 m4 30.0 15.5
wire m4 0.5 30.0 15.5 30.0 [dict get $track_y NB]

# Take the starve units' drains up to their tracks
foreach net $unit_nets {
    set x [dict get $unit_drain $net]
    wire m4 0.5 $x 12.4 $x [dict get $track_y $net]
}

# Tie VSS down the east margin to the starve units' tap and to its pin
rect m1 45.85 0.05 46.15 [expr {$vss_rail + 0.45}]
rect m1 45.85 10.8 $east 12.0
foreach {from to} {m1 m2 m2 m3} {
    via $from $to 46.7 10.9 48.3 11.9
}
pin m3 $pin_x 10.7 $east 12.1 VSS

# Run VCC from the tier's rail down the east margin to its pin
via12 43.3 $vcc_rail
wire m2 0.3 43.3 $vcc_rail 43.3 28.0
rect m2 43.15 27.6 $east 28.4
via m2 m3 46.7 27.2 48.3 28.8
pin m3 $pin_x 26.0 $east 30.0 VCC

puts "brownout: writing cells"
writeall force
quit -noprompt
