# Supply-slope feed-forward and load-adaptive tail
source [file join [file dirname [info script]] common.tcl]
load niprail_boost

# Set the geometry
# The slope capacitor sits at the bottom with nothing below metal 2 under it.
# Above it, each pair of device rows faces one channel of metal 3 tracks: the
# falling mirror's two rows, the rising mirror's two rows, then the bias and
# replica rows. The current limit's row stands above the top VSS rail and faces
# a channel of its own. Every PMOS shares the one VCC well.
set mim_x 5.6
set first 5.6
set pitch 2.88
set east 41.3
set rails {VSS_b 31.6 VSS_c 39.15 VCC_d 41.65 VCC_e 49.2 VSS_f 69.05}
set rows {
    fall_low  {n 34.3 1 VSS_b}
    fall_high {n 36.45 -1 VSS_c}
    rise_low  {p 44.35 1 VCC_d}
    rise_high {p 46.5 -1 VCC_e}
    bias      {p 54.9 1 VCC_e}
    core      {n 63.35 -1 VSS_f}
    limit     {n 74.75 1 VSS_f}
}
set channels {fall 35.0 rise 45.05 core 55.6 limit 75.45}
set row_channel {fall_low fall fall_high fall rise_low rise rise_high rise bias core core core limit limit}

# Place one transistor and record its channel terminals
# x is the diffusion's left edge; the row's edge is its channel-side edge.
proc transistor {row name w l x nets} {
    global rows rails row_channel
    lassign [dict get $rows $row] type edge toward rail_name
    set rail [dict get $rails $rail_name]
    set bottom [expr {$toward > 0 ? $edge - $w : $edge}]
    set gate_gap [expr {$type eq "n" ? 0.275 : 0.32}]
    row_device $name $type $w $l $x $bottom [expr {$toward > 0 ? 1 : 0}]

    # Tie rail terminals, keep the others for the channel
    row_terminals $x $l $w $bottom $edge $toward $rail $gate_gap $nets "[dict get $row_channel $row],"
}

# Place a row of unit devices, one name a slot; the diode's drain is its gate
proc unit_row {row names diode nets} {
    global first pitch
    set x $first
    foreach name $names {
        set unit_nets $nets
        if {$name eq $diode} {
            lset unit_nets 2 [lindex $nets 1]
        }
        transistor $row $name 2 2 $x $unit_nets
        set x [expr {$x + $pitch}]
    }
}

# Draw one net's track in a channel, counting up from its first track
proc draw_net {channel net track {straps {}}} {
    global channels terminals
    net_track $net [expr {[dict get $channels $channel] + 0.7 * $track}] $terminals($channel,$net) $straps
}

# Paint a supply rail over a tap row
proc supply_rail {name x1 x2 tap} {
    set y [dict get $::rails $name]
    rect m1 $x1 [um [expr {$y - 0.4}]] $x2 [um [expr {$y + 0.4}]]
    set left [expr {$::first - 0.3}]
    set right [expr {$x2 - 0.8}]
    rect $tap $left [um [expr {$y - 0.25}]] $right [um [expr {$y + 0.25}]]
    rect locali [um [expr {$left + 0.12}]] [um [expr {$y - 0.165}]] [um [expr {$right - 0.12}]] [um [expr {$y + 0.165}]]
    rect ${tap}cont [um [expr {$left + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$right - 0.2}]] [um [expr {$y + 0.085}]]
    rect mcon [um [expr {$left + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$right - 0.2}]] [um [expr {$y + 0.085}]]
}

puts "boost: placing the output mirrors"

# Place one output mirror in two rows: units 1 to 12 below, and 13 to 23 above
# with the diode sixth
proc mirror_rows {prefix diode low high nets} {
    set names {}
    for {set index 1} {$index <= 23} {incr index} {
        lappend names $prefix$index
    }
    unit_row $low [lrange $names 0 11] {} $nets
    unit_row $high [linsert [lrange $names 12 end] 5 $diode] $diode $nets
}

# Place the falling mirror, then the rising one
mirror_rows MFALL MFALLN fall_low fall_high {VSS FALL_N GATE}
mirror_rows MRISE MRISED rise_low rise_high {VCC RISE GATE}

puts "boost: placing the bias and replica rows"

# Place the rest bias and fall mirror pairs, and the replica above its diode and tail
transistor bias MBIASP 2 4 [expr {$first + 0.0}] {VCC BIAS_P BIAS_P}
transistor bias MBIASQ 2 4 [expr {$first + 4.88}] {VCC BIAS_P FOLLOW}
transistor bias MFALLD 2 4 [expr {$first + 9.76}] {VCC FALL FALL}
transistor bias MFALLM 2 4 [expr {$first + 14.64}] {VCC FALL FALL_N}
transistor bias MREPLICA 5 0.5 [expr {$first + 21.0}] {VCC GATE CASCODE}
transistor bias MCASCODE 5 0.5 [expr {$first + 22.4}] {CASCODE FALL_N REPLICA}

# Join the replica to its cascode in metal 1 across the gap
# The cascode's drain stub sits clear of the tail units' gate vias on REPLICA.
rect m1 [um [expr {$first + 21.82}]] [um 52.25] [um [expr {$first + 22.66}]] [um 52.55]

# Fill the cascode's short gate stub to its via, which leaves notches otherwise
rect m1 [um [expr {$first + 22.71}]] [um 55.1] [um [expr {$first + 23.17}]] [um 55.75]

# Place the follower stack and the slope sense pair with its mirror
transistor core MSTACKU 2 2 [expr {$first + 0.0}] {STACK FOLLOW FOLLOW}
transistor core MFOLLOW 2 2 [expr {$first + 2.88}] {SLOPE FOLLOW FALL}
transistor core MSTACKL 2 2 [expr {$first + 5.76}] {VSS STACK STACK}
transistor core MSENSE 2 2 [expr {$first + 8.64}] {VSS SLOPE SLOPE}
transistor core MRISEIN 2 2 [expr {$first + 11.52}] {VSS SLOPE RISE}
transistor core MREST 1.1 4 [expr {$first + 14.4}] {VSS NB BIAS_P}
transistor core MREPLICAD 5 1 [expr {$first + 19.28}] {VSS REPLICA REPLICA}
for {set index 1} {$index <= 4} {incr index} {
    transistor core MTAIL$index 5 1 [expr {$first + 19.28 + 1.88 * $index}] {VSS REPLICA TAIL}
}

puts "boost: placing the current limit"

# Place the limit's replica at the east end of the bias row
# Its drain rises in metal 2 past the core row, which is empty there, to the limit channel.
transistor bias MLIMIT 0.5 0.5 [expr {$first + 29.4}] {VCC GATE EXCESS}
set terminals(limit,EXCESS) $terminals(core,EXCESS)
unset terminals(core,EXCESS)

# Place the threshold units, then the diode beside its output
for {set index 1} {$index <= 5} {incr index} {
    transistor limit MLIMITREF$index 5 1 [expr {$first + 1.88 * ($index - 1)}] {VSS NB EXCESS}
}
transistor limit MLIMITD 0.5 1 [expr {$first + 1.88 * 5}] {VSS EXCESS EXCESS}
transistor limit MLIMITOUT 5 1 [expr {$first + 1.88 * 6}] {VSS EXCESS RISE}

puts "boost: placing the slope capacitor"

# Place CSLOPE; the generator puts the bottom plate's lower-left corner at the box
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 30
dict set p l 30
box ${mim_x}um 0um ${mim_x}um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CSLOPE {*}$p

# Run the top plate up to the SLOPE track, and the bottom plate's contact column up to the VCC rail
set slope_x [expr {$mim_x + 27.0}]
set plate_x [expr {$mim_x + 31.6}]
rect m4 [expr {$slope_x - 0.5}] 29.5 [expr {$slope_x + 0.5}] [expr {[dict get $channels core] + 7.0 + 0.3}]
rect m4 [expr {$plate_x - 0.24}] 29.0 [expr {$plate_x + 0.24}] [expr {[dict get $rails VCC_d] + 0.3}]
set y [dict get $rails VCC_d]
foreach {from to} {m1 m2 m2 m3 m3 m4} {
    via $from $to [expr {$plate_x - 0.2}] [expr {$y - 0.2}] [expr {$plate_x + 0.2}] [expr {$y + 0.2}]
}

puts "boost: drawing pins"

# Draw the signal pins on their margin slots
signal_pin GATE 0 51.0
signal_pin TAIL 1 54.0
signal_pin NB 2 57.0

# Give RISE and FALL_N slots to cross between the channels
set column(RISE) 3
set column(FALL_N) 4

puts "boost: routing"

# Route each channel, counting tracks up from its lower row
# In the core channel a lower row's stub must end below any upper-row stub
# beside it, which fixes the order of FALL_N, FALL and BIAS_P.
draw_net fall GATE 0
draw_net fall FALL_N 1
draw_net rise GATE 0
draw_net rise RISE 1
foreach {net track} {
    FALL_N 0  FALL 1  BIAS_P 2  GATE 3  REPLICA 4  TAIL 5  NB 6  RISE 7  STACK 8  FOLLOW 9
} {
    draw_net core $net $track
}
draw_net core SLOPE 10 $slope_x
draw_net limit EXCESS 0
draw_net limit NB 1
draw_net limit RISE 2

# Join each margin column from end to end
foreach net [array names column] {
    set ys [lsort -real $column_y($net)]
    wire m2 0.28 [slot_x $column($net)] [lindex $ys 0] [slot_x $column($net)] [lindex $ys end]
}

puts "boost: drawing rails and the well"

# Draw the rails, VCC and VSS out to their pins
set join_x 40.5
foreach {name tap} {VSS_b mvpsubdiff VSS_c mvpsubdiff VCC_d mvnsubdiff VCC_e mvnsubdiff VSS_f mvpsubdiff} {
    set west [expr {$name in {VCC_e VSS_f} ? 0.2 : $first - 0.5}]
    supply_rail $name $west $east $tap
}

# Join the VCC rails in metal 1 and the VSS rails in metal 2 at the east end
rect m1 [expr {$join_x - 0.15}] [dict get $rails VCC_d] [expr {$join_x + 0.15}] [dict get $rails VCC_e]
rect m2 [expr {$join_x - 0.15}] [expr {[dict get $rails VSS_b] - 0.2}] [expr {$join_x + 0.15}] [expr {[dict get $rails VSS_f] + 0.2}]
foreach name {VSS_b VSS_c VSS_f} {
    set y [dict get $rails $name]
    via12 $join_x $y
}

# Draw the VCC well over the three PMOS rows
rect nwell [expr {$first - 0.8}] [expr {[dict get $rails VCC_d] - 0.8}] [expr {$east - 0.2}] 55.4

# Draw the supply pins on the VCC and VSS rails
foreach {net name} {VCC VCC_e VSS VSS_f} {
    set y [dict get $rails $name]
    pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] $net
    rect m2 0.3 [expr {$y - 0.4}] 1.7 [expr {$y + 0.4}]
    rect via1 0.4 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
    rect via2 0.4 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
}

puts "boost: writing cells"
writeall force
quit -noprompt
