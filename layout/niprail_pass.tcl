# Pass device layout
source [file join [file dirname [info script]] common.tcl]

load niprail_pass

# Place a generated MOS centred on (x, y) and return its half width
# The generator draws the guard ring 0.67 um outside the outer stripes and 1.01 um (p) or
# 0.965 um (n) beyond the diffusion ends, and puts the ring's lower-left corner at the box.
proc mos {kind name x y w l nf settings} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {key value} $settings {
        dict set p $key $value
    }
    set half_x [expr {$nf * ($l + 0.29) / 2.0 + 0.67}]
    set half_y [expr {$w / 2.0 + ([string match p* $kind] ? 1.01 : 0.965)}]
    set left [um [expr {$x - $half_x}]]
    set bottom [um [expr {$y - $half_y}]]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    return $half_x
}

# Put via 1 along a source or drain stripe
proc stripe_via {x y w} {
    set span [expr {max($w / 2.0 - 0.1, 0.2)}]
    via m1 m2 [expr {$x - 0.15}] [expr {$y - $span}] [expr {$x + 0.15}] [expr {$y + $span}]
}

# Put via 1 on the gate pad at one end and return its outer edge
# The pad lies 0.2 to 0.44 um beyond the diffusion, so the via reaches a little past it.
proc gate_via {x y w side} {
    set near [expr {$y + $side * ($w / 2.0 + 0.25)}]
    set far [expr {$y + $side * ($w / 2.0 + 0.55)}]
    via m1 m2 [expr {$x - 0.15}] [expr {min($near, $far)}] [expr {$x + 0.15}] [expr {max($near, $far)}]
    return $far
}

# Wire a one-finger device, with source, drain and ring on one side and the gate on the other
proc small {kind name x y w l source drain gate ring} {
    set half_x [mos $kind $name $x $y $w $l 1 {viagl 100}]
    set pitch [expr {$l + 0.29}]
    set side [expr {[string match p* $kind] ? -1 : 1}]
    set source_x [expr {$x - $pitch / 2.0}]
    set drain_x [expr {$x + $pitch / 2.0}]
    set ring_x [expr {$x - $half_x}]
    stripe_via $source_x $y $w
    stripe_via $drain_x $y $w
    stripe_via $ring_x $y $w
    drop $source $source_x $y
    drop $drain $drain_x $y
    drop $ring $ring_x $y
    drop $gate $x [gate_via $x $y $w $side]
}

# Place and wire a one-finger device turned on its side, centred on (x, y)
# Its gate then runs along y, so a long device takes no more of the row than a
# short one. The outer stripe and the ring's metal side (top on p, bottom on n)
# go to the source track, the inner stripe to the drain track.
proc upright {kind name x y w l source drain gate} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    if {[string match p* $kind]} {
        set side 1
        set gate_x [expr {$x - 0.82}]
        dict set p viagl 100
    } else {
        set side -1
        set gate_x [expr {$x + 0.775}]
        dict set p viagr 100
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    rotate 90
    lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]]um [um [expr {$y - ($y2 - $y1) / 2.0}]]um

    set outer [expr {$y + $side * ($l / 2.0 + 0.145)}]
    set inner [expr {$y - $side * ($l / 2.0 + 0.145)}]
    set ring [expr {$y + $side * ($l / 2.0 + 0.815)}]
    rect m1 [um [expr {$x - 0.115}]] [um [expr {min($outer, $ring)}]] [um [expr {$x + 0.115}]] [um [expr {max($outer, $ring)}]]
    via12 $x $outer
    via12 $x $inner
    via12 $gate_x $y
    drop $source $x $outer
    drop $drain $x $inner
    drop $gate $gate_x $y
}

# Set the floor plan
set row 30.0
set fingers 50
set finger_w 20
set finger_pitch 0.79
set pass_half [expr {$fingers * $finger_pitch / 2.0 + 0.67}]
set pass_x [expr {7.0 + $pass_half}]
set pass_east [expr {$pass_x + $pass_half}]
set half_w [expr {$finger_w / 2.0}]
set gate_x 4.5

track vcc_top [expr {$row + 16}] 1.0
track gate_top [expr {$row + 18}] 0.6
track sense_top [expr {$row + 20}] 0.6
track en_b [expr {$row + 22}] 0.6
track nb [expr {$row + 26}] 0.6
track clamp_top [expr {$row + 30}] 0.6
track vout_bottom [expr {$row - 16}] 1.0
track gate_bottom [expr {$row - 18}] 0.6
track sense_bottom [expr {$row - 20}] 0.6
track en_h [expr {$row - 22}] 0.6
track clamp_bottom [expr {$row - 24}] 0.6
track vss [expr {$row - 28}] 2.0

# Place the pass device, its ring tied along the top side
mos pfet_g5v0d10v5 pass $pass_x $row $finger_w 0.5 $fingers {viagt 100}

# Tie sources to the upper half and drains to the lower half
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$pass_x + ($k - $fingers / 2) * $finger_pitch}]
    if {$k % 2 == 0} {
        via m1 m2 [expr {$x - 0.15}] [expr {$row + 0.6}] [expr {$x + 0.15}] [expr {$row + $half_w - 0.1}]
    } else {
        via m1 m2 [expr {$x - 0.15}] [expr {$row - $half_w + 0.1}] [expr {$x + 0.15}] [expr {$row - 0.6}]
    }
}
via m1 m2 [expr {$pass_x - $pass_half + 0.5}] [expr {$row + $half_w + 0.86}] [expr {$pass_east - 0.5}] [expr {$row + $half_w + 1.16}]

# Strap the gate pads at both ends and join the straps west of the ring
set gate_east [expr {$pass_x + ($fingers - 1) * $finger_pitch / 2.0 + 0.23}]
foreach side {1 -1} {
    set inner [expr {$row + $side * ($half_w + 0.205)}]
    set outer [expr {$row + $side * ($half_w + 0.6)}]
    rect m1 [um [expr {$gate_x - 0.3}]] [um [expr {min($inner, $outer)}]] [um $gate_east] [um [expr {max($inner, $outer)}]]
}
rect m1 [um [expr {$gate_x - 0.3}]] [um [expr {[track_y gate_bottom] - 0.3}]] [um [expr {$gate_x + 0.3}]] [um [expr {[track_y gate_top] + 0.3}]]
foreach name {gate_top gate_bottom} {
    set y [track_y $name]
    via m1 m2 [expr {$gate_x - 0.2}] [expr {$y - 0.2}] [expr {$gate_x + 0.2}] [expr {$y + 0.2}]
    via m2 m3 [expr {$gate_x - 0.2}] [expr {$y - 0.2}] [expr {$gate_x + 0.2}] [expr {$y + 0.2}]
    reach $name $gate_x
}

# Run VCC and VOUT bands over the device in metal 2, 3 and 4, out to the pins
set band_east [expr {$pass_east + 0.3}]
foreach side {1 -1} {
    set inner [expr {$row + $side * 0.5}]
    set outer [expr {$row + $side * ($half_w + 1.3)}]
    set pin_inner [expr {$row + $side * 1}]
    set pin_outer [expr {$row + $side * 11}]
    set low [expr {min($inner, $outer)}]
    set high [expr {max($inner, $outer)}]
    set pin_low [expr {min($pin_inner, $pin_outer)}]
    set pin_high [expr {max($pin_inner, $pin_outer)}]
    rect m2 3 [um $low] [um $band_east] [um $high]
    rect m4 3 [um $low] [um $band_east] [um $high]
    rect m3 0 [um $pin_low] [um $band_east] [um $pin_high]
    vias m2 m4 3.5 [um [expr {$pin_low + 0.2}]] [um [expr {$band_east - 0.2}]] [um [expr {$pin_high - 0.2}]]
}

# Carry VCC up and VOUT down to the small devices in metal 4
set riser_west [expr {$pass_x + 2}]
foreach {name side} {vcc_top 1 vout_bottom -1} {
    set y [track_y $name]
    set inner [expr {$row + $side * 11}]
    set outer [expr {$y + $side * 0.5}]
    rect m4 [um $riser_west] [um [expr {min($inner, $outer)}]] [um $band_east] [um [expr {max($inner, $outer)}]]
    vias m3 m4 [um [expr {$riser_west + 0.2}]] [um [expr {$y - 0.4}]] [um [expr {$band_east - 0.2}]] [um [expr {$y + 0.4}]]
    reach $name $riser_west
    reach $name $band_east
}

# Place the gate pull-up, the replica and the inverter's p side
small pfet_g5v0d10v5 pull_up 52.0 $row 2 0.5 vcc_top gate_top en_h vcc_top
small pfet_g5v0d10v5 replica 57.1 $row 25 0.5 vcc_top sense_top gate_bottom vcc_top
upright pfet_g5v0d10v5 inverter_p 63.0 $row 1 8 vcc_top clamp_bottom sense_bottom

# Join the two halves of SENSE and CLAMP between the wells
foreach {x low high} {66.0 sense_bottom sense_top 67.5 clamp_bottom clamp_top} {
    set low_y [track_y $low]
    drop $high $x $low_y
    via m2 m3 [expr {$x - 0.2}] [expr {$low_y - 0.2}] [expr {$x + 0.2}] [expr {$low_y + 0.2}]
    reach $low $x
}

# Place the inverter's n side, the sense switch and sink, the discharge and the clamp
upright nfet_g5v0d10v5 inverter_n 70.6 $row 1 8 vss clamp_top sense_top
small nfet_g5v0d10v5 sense_off 75.0 $row 1 0.5 vss sense_bottom en_b vss
small nfet_g5v0d10v5 sink 86.9 $row 13 16 vss sense_bottom nb vss
small nfet_g5v0d10v5 discharge 98.8 $row 20 0.5 vss vout_bottom en_b vss
small nfet_g5v0d10v5 clamp 103.7 $row 2 2 vss vout_bottom clamp_top vss

# Draw the tracks and the pins on the west edge
foreach name {vss gate_top nb en_h en_b clamp_top} {
    reach $name 0
}
draw_tracks
puts "pass: [dict size $tracks] tracks drawn"
pin m3 0 [expr {$row + 1}] 2 [expr {$row + 11}] VCC
pin m3 0 [expr {$row - 30}] 2 [expr {$row - 26}] VSS
pin m3 0 [expr {$row + 17}] 2 [expr {$row + 19}] GATE
pin m3 0 [expr {$row - 11}] 2 [expr {$row - 1}] VOUT
pin m3 0 [expr {$row + 25}] 2 [expr {$row + 27}] NB
pin m3 0 [expr {$row - 23}] 2 [expr {$row - 21}] EN_H
pin m3 0 [expr {$row + 21}] 2 [expr {$row + 23}] EN_B
pin m3 0 [expr {$row + 29}] 2 [expr {$row + 31}] CLAMP

writeall force
quit -noprompt
