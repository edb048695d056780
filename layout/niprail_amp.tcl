# Error amplifier layout
source [file join [file dirname [info script]] common.tcl]

load niprail_amp

# Place a generated device with its lower-left corner at (x, y) and return its centre in um
proc device {kind name x y settings} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p guard 0
    foreach {key value} $settings {
        dict set p $key $value
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    set scale [cif scale out]
    lassign [lmap v [box values] {expr {round($v * $scale * 1000) / 1000.0}}] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Geometry
# The generator's outline reaches 0.44 um past the nfet diffusion, and 0.5 um (0.18 um at the sides) past the pfet's
# because of its own well. Its gate contact rows put m1 from w/2 + 0.16 to w/2 + 0.39 on the nfet and from w/2 + 0.205
# to w/2 + 0.435 on the pfet.
set centre 25.1
set pair_y 7.0
set load_y 23.2
set pair_w 8.75
set pair_l 2.0
set pair_pitch [expr {$pair_l + 0.29}]
set load_w 9.5
set load_l 4.0
set load_pitch [expr {$load_l + 0.29}]
set line 1.2
set offset 2.8

# Input pair, 16 fingers between two dummy fingers of the same diffusion
set pair_fingers 18
set pair_width [expr {$pair_fingers * $pair_pitch + 0.29}]
set pair_left [expr {$centre - $pair_width / 2.0}]
set pair_bottom [expr {$pair_y - $pair_w / 2.0 - 0.44}]
set pair_settings [list w $pair_w l $pair_l nf $pair_fingers]
lassign [device nfet_g5v0d10v5 pair $pair_left $pair_bottom $pair_settings] pair_x pair_y

# Mirror load, with a dummy finger at each end of the same diffusion
set load_fingers 10
set load_width [expr {$load_fingers * $load_pitch + 0.29}]
set load_left [expr {$centre - $load_width / 2.0 - 0.18}]
set load_bottom [expr {$load_y - $load_w / 2.0 - 0.5}]
set load_settings [list w $load_w l $load_l nf $load_fingers]
lassign [device pfet_g5v0d10v5 load $load_left $load_bottom $load_settings] load_x load_y
puts "amp: pair centred at ($pair_x, $pair_y), load at ($load_x, $load_y)"

# Finger and strip centres
proc strip {centre pitch fingers index} {
    return [expr {$centre + ($index - $fingers / 2.0) * $pitch}]
}
proc gate {centre pitch fingers index} {
    return [expr {$centre + ($index - ($fingers - 1) / 2.0) * $pitch}]
}

# Join one m1 strip to an m2 line through a via
proc tap_line {x y} {
    global line
    set half [expr {$line / 2.0 - 0.11}]
    via m1 m2 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

# Rings
set ring_half 22.7
set pair_ring_top 15.2
tap_ring mvpsubdiff mvpsubdiffcont [expr {$centre - $ring_half}] 1.0 [expr {$centre + $ring_half}] $pair_ring_top
set load_ring_half 22.7
set load_ring_bottom 16.8
set load_ring_top 29.8
tap_ring mvnsubdiff mvnsubdiffcont [expr {$centre - $load_ring_half}] $load_ring_bottom [expr {$centre + $load_ring_half}] $load_ring_top
set well 0.4
rect nwell [expr {$centre - $load_ring_half - $well}] [expr {$load_ring_bottom - $well}] \
    [expr {$centre + $load_ring_half + $well}] [expr {$load_ring_top + $well}]

# Pair groups of two fingers in ABBA ABBA order, A being XM1 and B XM2, from finger 1
# The dummy fingers 0 and 17 have both strips on TAIL, so they carry no current.
set pair_groups {A B B A A B B A}
set drain_net {A D1 B OUT}
set top_strip [strip $pair_x $pair_pitch $pair_fingers $pair_fingers]
set first_drain [strip $pair_x $pair_pitch $pair_fingers 2]
set last_drain [strip $pair_x $pair_pitch $pair_fingers [expr {$pair_fingers - 2}]]
set pair_line(D1) [expr {$pair_y + $offset}]
set pair_line(TAIL) $pair_y
set pair_line(OUT) [expr {$pair_y - $offset}]

# Pair drain and tail lines
foreach net {D1 OUT} {
    bar m2 $line [expr {$first_drain - 0.3}] [expr {$last_drain + 0.3}] $pair_line($net)
}
bar m2 $line 0.4 [expr {$top_strip + 0.3}] $pair_line(TAIL)
for {set k 0} {$k <= $pair_fingers} {incr k} {
    set x [strip $pair_x $pair_pitch $pair_fingers $k]
    if {$k % 2 == 1 || $k == 0 || $k == $pair_fingers} {
        tap_line $x $pair_line(TAIL)
    } else {
        set net [dict get $drain_net [lindex $pair_groups [expr {($k - 2) / 2}]]]
        tap_line $x $pair_line($net)
    }
}

# Pair gate buses, REF below FB, with a stub from every top gate contact
set pad_bottom [expr {$pair_y + $pair_w / 2.0 + 0.16}]
set bus(B) [expr {$pair_y + $pair_w / 2.0 + 1.225}]
set bus(A) [expr {$bus(B) + 1.1}]
set last_gate [gate $pair_x $pair_pitch $pair_fingers [expr {$pair_fingers - 2}]]
bar m2 0.6 0.4 [expr {$last_gate + 0.3}] $bus(B)
bar m2 0.6 3.2 [expr {$last_gate + 0.3}] $bus(A)
for {set f 1} {$f < $pair_fingers - 1} {incr f} {
    set x [gate $pair_x $pair_pitch $pair_fingers $f]
    set side [lindex $pair_groups [expr {($f - 1) / 2}]]
    rect m1 [expr {$x - 0.2}] $pad_bottom [expr {$x + 0.2}] [expr {$bus($side) + 0.3}]
    via m1 m2 [expr {$x - 0.13}] [expr {$bus($side) - 0.17}] [expr {$x + 0.13}] [expr {$bus($side) + 0.17}]
}

# Tie the dummy gates up to the ring, on VSS
set ring_bottom [expr {$pair_ring_top - 0.5}]
foreach f [list 0 [expr {$pair_fingers - 1}]] {
    set x [gate $pair_x $pair_pitch $pair_fingers $f]
    rect m1 [expr {$x - 0.2}] $pad_bottom [expr {$x + 0.2}] [expr {$ring_bottom + 0.1}]
}

# Load fingers: dummy, A A B B B B A A, dummy (A being XM3 and B XM4)
set load_groups {A B B A}
set load_line(D1) [expr {$load_y + $offset}]
set load_line(VCC) $load_y
set load_line(OUT) [expr {$load_y - $offset}]
set first_drain [strip $load_x $load_pitch $load_fingers 2]
set last_drain [strip $load_x $load_pitch $load_fingers [expr {$load_fingers - 2}]]
bar m2 $line [expr {$first_drain - 0.3}] [expr {$last_drain + 0.3}] $load_line(D1)
bar m2 $line 0.4 [expr {$last_drain + 0.3}] $load_line(OUT)
set ring_west [expr {$centre - $load_ring_half + 0.3}]
set ring_east [expr {$centre + $load_ring_half - 0.3}]
bar m2 $line [expr {$ring_west - 0.2}] [expr {$ring_east + 0.2}] $load_line(VCC)
foreach x [list $ring_west $ring_east] {
    tap_line $x $load_line(VCC)
}
for {set j 0} {$j <= $load_fingers} {incr j} {
    set x [strip $load_x $load_pitch $load_fingers $j]
    if {$j % 2 == 1 || $j == 0 || $j == $load_fingers} {
        tap_line $x $load_line(VCC)
    } else {
        set net [dict get $drain_net [lindex $load_groups [expr {($j - 2) / 2}]]]
        tap_line $x $load_line($net)
    }
}

# Load gate bar over the active gate contacts, with the diode drains joined to it
set strip_top [expr {$load_y + $load_w / 2.0}]
set pad_bottom [expr {$strip_top + 0.205}]
set pad_top [expr {$strip_top + 0.435}]
set bar_top [expr {$strip_top + 0.65}]
set half_pad [expr {$load_l / 2.0 - 0.02}]
set first_gate [gate $load_x $load_pitch $load_fingers 1]
set last_gate [gate $load_x $load_pitch $load_fingers [expr {$load_fingers - 2}]]
rect m1 [expr {$first_gate - $half_pad}] $pad_bottom [expr {$last_gate + $half_pad}] $bar_top
for {set j 2} {$j < $load_fingers} {incr j 2} {
    if {[lindex $load_groups [expr {($j - 2) / 2}]] eq "A"} {
        set x [strip $load_x $load_pitch $load_fingers $j]
        rect m1 [expr {$x - 0.165}] [expr {$strip_top - 0.1}] [expr {$x + 0.165}] $bar_top
    }
}

# Load dummy gates tied to their outer strips
set x [strip $load_x $load_pitch $load_fingers 0]
rect m1 [expr {$x - 0.115}] [expr {$strip_top - 0.1}] [expr {$x + 0.165}] $pad_top
set x [strip $load_x $load_pitch $load_fingers $load_fingers]
rect m1 [expr {$x - 0.165}] [expr {$strip_top - 0.1}] [expr {$x + 0.115}] $pad_top

# Drain risers from the pair to the load, mirrored about the centre
foreach {net x} [list D1 [expr {$centre - 1.2}] OUT [expr {$centre + 1.2}]] {
    set low [expr {$pair_line($net) - $line / 2.0}]
    set high [expr {$load_line($net) + $line / 2.0}]
    rect m3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    foreach y [list $pair_line($net) $load_line($net)] {
        via m2 m3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    }
}

puts "amp: devices wired"

# Pins
proc pin_via {y1 y2} {
    via m2 m3 0.6 [expr {$y1 + 0.1}] 1.6 [expr {$y2 - 0.1}]
}
pin m3 0 0 2 4 VSS
rect m2 0.4 0.5 3.0 3.5
pin_via 0.5 3.5
via m1 m2 2.57 1.2 2.83 3.2

set y $pair_line(TAIL)
pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] TAIL
pin_via [expr {$y - $line / 2.0}] [expr {$y + $line / 2.0}]

set y $bus(B)
pin m3 0 [expr {$y - 1.4}] 2 [expr {$y + 0.6}] REF
pin_via [expr {$y - 0.3}] [expr {$y + 0.3}]

set y [expr {$bus(B) + 1.7 + 2.0}]
pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] FB
rect m2 0.4 [expr {$y - 0.8}] 3.96 [expr {$y + 0.8}]
pin_via [expr {$y - 0.8}] [expr {$y + 0.8}]
rect m3 3.3 [expr {$bus(A) - 0.3}] 3.9 [expr {$y + 0.8}]
via m2 m3 3.4 [expr {$bus(A) - 0.2}] 3.8 [expr {$bus(A) + 0.2}]
via m2 m3 3.4 [expr {$y - 0.4}] 3.8 [expr {$y + 0.4}]

set y $load_line(OUT)
pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] OUT
pin_via [expr {$y - $line / 2.0}] [expr {$y + $line / 2.0}]

set y [expr {$load_ring_top + $well + 1.2}]
pin m3 0 [expr {$y - 4}] 2 $y VCC
rect m2 0.4 [expr {$y - 3.8}] [expr {$ring_west + 0.3}] [expr {$y - 1.6}]
pin_via [expr {$y - 3.8}] [expr {$y - 1.6}]
via m1 m2 [expr {$ring_west - 0.13}] [expr {$y - 3.6}] [expr {$ring_west + 0.13}] [expr {$y - 2.4}]
puts "amp: pins drawn"

writeall force
quit -noprompt
