# Feedback divider layout
source [file join [file dirname [info script]] common.tcl]

load niprail_divider

# Run metal 1 from (x, y) to a track and stack vias up to it
proc drop_m1 {name x y} {
    set track_y [track_y $name]
    rect m1 [um [expr {$x - 0.2}]] [um [expr {min($y, $track_y) - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {max($y, $track_y) + 0.2}]]
    via m1 m2 [expr {$x - 0.2}] [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
    via m2 m3 [expr {$x - 0.2}] [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
    reach $name $x
}

# Set the floor plan
# The generator spaces the units 1.89 um apart, puts their contact pads (1.31 um wide) from
# 14.195 um to 16.3 um off the row's centre line, and draws the ring 29.62 um either side of
# the middle unit for 31 units.
set row 32.0
set pitch 1.89
set head 14.195
set pad 0.655
set ring_x 9.0
set ring_half 29.62
set centre_x [expr {$ring_x + $ring_half}]
set switch_x 5.46
set switch_y [expr {$row - 8}]

track vout [expr {$row + 21}] 1.0
track tap_a [expr {$row + 25}] 0.6
track en_h [expr {$row + 29}] 0.6
track fb [expr {$row - 21}] 0.6
track bot [expr {$row - 23}] 0.6
track tap_b [expr {$row - 25}] 0.6
track vss [expr {$row - 30}] 2.0
set link_top [expr {$row + 17.3}]
set row_top [expr {$row + 18.8}]
set row_bottom [expr {$row - 18.8}]

# Place the resistor row, 31 units whose outer two at each end are dummies
set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l 28.5
dict set p nx 31
dict set p viagl 100
dict set p viagr 100
box ${ring_x}um [um [expr {$row - 16.895}]]um ${ring_x}um [um [expr {$row - 16.895}]]um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 divider {*}$p

# Return the x of a place in the row, counted from the middle unit
proc unit_x {place} {
    return [expr {$::centre_x + $place * $::pitch}]
}

# Interleave the legs about the centre: units 1 to 18 at these places, 19 to 27 at the multiples of 3
set lower {-13 -11 -10 -8 -7 -5 -4 -2 -1 1 2 4 5 7 8 10 11 13}
set upper {12 9 6 3 0 -3 -6 -9 -12}

# Join the top (side 1) or bottom (side -1) pads of two neighbours in metal 1
proc bridge {from to side} {
    set x1 [expr {[unit_x $from] + $::pad}]
    set x2 [expr {[unit_x $to] - $::pad}]
    set inner [expr {$::row + $side * $::head}]
    set outer [expr {$::row + $side * ($::head + 2.105)}]
    rect m1 [um $x1] [um [expr {min($inner, $outer)}]] [um $x2] [um [expr {max($inner, $outer)}]]
}

# Join two top pads over a unit between them in metal 1
proc hop {from to} {
    foreach place [list $from $to] {
        set x [unit_x $place]
        rect m1 [um [expr {$x - 0.5}]] [um [expr {$::row + 16.2}]] [um [expr {$x + 0.5}]] [um [expr {$::link_top + 0.3}]]
    }
    rect m1 [um [expr {[unit_x $from] - 0.5}]] [um [expr {$::link_top - 0.3}]] [um [expr {[unit_x $to] + 0.5}]] [um [expr {$::link_top + 0.3}]]
}

# Bring a pad up to metal 2 and run a stub of it out to a level
proc stub {place side level} {
    set x [unit_x $place]
    set inner [expr {$::row + $side * ($::head + 0.3)}]
    set outer [expr {$::row + $side * ($::head + 1.8)}]
    via m1 m2 [expr {$x - 0.4}] [expr {min($inner, $outer)}] [expr {$x + 0.4}] [expr {max($inner, $outer)}]
    rect m2 [um [expr {$x - 0.5}]] [um [expr {min($inner, $level) - 0.3}]] [um [expr {$x + 0.5}]] [um [expr {max($inner, $level) + 0.3}]]
}

# Join two pads in metal 2 along a level
proc link {from to side level} {
    stub $from $side $level
    stub $to $side $level
    set x1 [expr {min([unit_x $from], [unit_x $to]) - 0.5}]
    set x2 [expr {max([unit_x $from], [unit_x $to]) + 0.5}]
    rect m2 [um $x1] [um [expr {$level - 0.3}]] [um $x2] [um [expr {$level + 0.3}]]
}

# Chain the lower leg in metal 1, from BOT at the bottom of unit 1 to FB at the bottom of unit 18
for {set k 0} {$k < 17} {incr k} {
    set from [lindex $lower $k]
    set to [lindex $lower [expr {$k + 1}]]
    if {$k % 2 == 0} {
        hop $from $to
    } else {
        bridge $from $to -1
    }
}

# Chain the upper leg in metal 2, from FB to VOUT at the top of unit 27
link 13 12 -1 $row_bottom
for {set k 0} {$k < 8} {incr k} {
    set from [lindex $upper $k]
    set to [lindex $upper [expr {$k + 1}]]
    if {$k % 2 == 0} {
        link $from $to 1 $row_top
    } else {
        link $from $to -1 $row_bottom
    }
}

# Take the taps and the ends out to their tracks
foreach {place side name} {13 -1 fb 12 1 tap_a 6 -1 tap_b -12 1 vout -13 -1 bot} {
    set x [unit_x $place]
    stub $place $side [track_y $name]
    via m2 m3 [expr {$x - 0.2}] [expr {[track_y $name] - 0.2}] [expr {$x + 0.2}] [expr {[track_y $name] + 0.2}]
    reach $name $x
}

# Tie the dummies' pads to the ring and the ring down to VSS
foreach side {1 -1} {
    set edge [expr {$side * $ring_half}]
    set x1 [expr {$centre_x + min($edge, $side * 13.5 * $pitch)}]
    set x2 [expr {$centre_x + max($edge, $side * 13.5 * $pitch)}]
    foreach level [list [expr {$row + $head}] [expr {$row - $head - 2.105}]] {
        rect m1 [um $x1] [um $level] [um $x2] [um [expr {$level + 2.105}]]
    }
    drop_m1 vss [expr {$centre_x + $edge}] $row
}

# Place the enable switch, with its drain on BOT and its gate up to EN_H
# Its ring centre lies 0.67 um outside the outer stripes and 0.965 um beyond the diffusion.
set switch_w 10
set switch_half_x [expr {2 * 0.79 / 2.0 + 0.67}]
set switch_half_y [expr {$switch_w / 2.0 + 0.965}]
set q [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set q w $switch_w
dict set q l 0.5
dict set q nf 2
dict set q viagl 100
set left [um [expr {$switch_x - $switch_half_x}]]
set base [um [expr {$switch_y - $switch_half_y}]]
box ${left}um ${base}um ${left}um ${base}um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 enable {*}$q

set span [expr {$switch_w / 2.0 - 0.1}]
foreach {x name} [list $left vss [expr {$switch_x - 0.79}] vss $switch_x bot [expr {$switch_x + 0.79}] vss] {
    via m1 m2 [expr {$x - 0.15}] [expr {$switch_y - $span}] [expr {$x + 0.15}] [expr {$switch_y + $span}]
    drop $name $x $switch_y
}

# Strap both gate pads and take the gate up from the middle
set pad_y [expr {$switch_y + $switch_w / 2.0}]
rect m1 [um [expr {$switch_x - 0.625}]] [um [expr {$pad_y + 0.16}]] [um [expr {$switch_x + 0.625}]] [um [expr {$pad_y + 0.39}]]
via m1 m2 [expr {$switch_x - 0.15}] [expr {$pad_y + 0.25}] [expr {$switch_x + 0.15}] [expr {$pad_y + 0.55}]
drop en_h $switch_x [expr {$pad_y + 0.55}]

# Draw the tracks and the pins on the west edge
foreach name {vout tap_a en_h fb tap_b vss} {
    reach $name 0
}
draw_tracks
puts "divider: [llength $lower] lower and [llength $upper] upper units, 4 dummies and the enable switch"
pin m3 0 [expr {$row + 20}] 2 [expr {$row + 22}] VOUT
pin m3 0 [expr {$row - 22}] 2 [expr {$row - 20}] FB
pin m3 0 [expr {$row + 24}] 2 [expr {$row + 26}] TAPA
pin m3 0 [expr {$row - 26}] 2 [expr {$row - 24}] TAPB
pin m3 0 [expr {$row - 32}] 2 [expr {$row - 28}] VSS
pin m3 0 [expr {$row + 28}] 2 [expr {$row + 30}] EN_H

writeall force
quit -noprompt
