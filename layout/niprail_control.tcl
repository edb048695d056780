# Enable and tap-select logic
source [file join [file dirname [info script]] common.tcl]
load niprail_control

# Set the tier geometry
# Tier 2 mirrors tier 1 about the shared VCC rail. In each tier the NMOS and
# PMOS rows face a channel of metal 3 tracks, reached by gate stubs on metal 1
# and source and drain stubs on metal 2.
set vcc_rail 27.4
array set vss_rail {1 0.7 2 54.1}
array set n_edge {1 7.35 2 47.45}
array set p_edge {1 20.7 2 34.1}
array set first_track {1 8.05 2 46.75}
array set track_step {1 0.7 2 -0.7}
set east 39.4

# Place one transistor and record its channel terminals
# The diffusion's left edge is at x; its channel-side edge is the row edge.
proc transistor {tier name type w l x nets} {
    global n_edge p_edge vcc_rail vss_rail
    if {$type eq "n"} {
        set toward [expr {$tier == 1 ? 1 : -1}]
        set edge $n_edge($tier)
        set rail $vss_rail($tier)
    } else {
        set toward [expr {$tier == 1 ? -1 : 1}]
        set edge $p_edge($tier)
        set rail $vcc_rail
    }
    set topc [expr {$toward > 0 ? 1 : 0}]
    set bottom [expr {$toward > 0 ? $edge - $w : $edge}]

    set gate_gap [expr {$type eq "n" ? 0.275 : 0.32}]
    row_device $name $type $w $l $x $bottom $topc

    # Tie rail terminals, keep the others for the channel
    row_terminals $x $l $w $bottom $edge $toward $rail $gate_gap $nets "$tier,"
}

# Draw one net's track, its stubs and its margin column
proc draw_net {tier net track} {
    global first_track track_step terminals
    net_track $net [expr {$first_track($tier) + $track_step($tier) * $track}] $terminals($tier,$net)
}

# Paint a supply rail over a tap row
proc supply_rail {y x1 x2 tap tap_x1 tap_x2 half} {
    rect m1 $x1 [um [expr {$y - $half}]] $x2 [um [expr {$y + $half}]]
    rect $tap $tap_x1 [um [expr {$y - 0.25}]] $tap_x2 [um [expr {$y + 0.25}]]
    rect locali [um [expr {$tap_x1 + 0.12}]] [um [expr {$y - 0.165}]] [um [expr {$tap_x2 - 0.12}]] [um [expr {$y + 0.165}]]
    rect ${tap}cont [um [expr {$tap_x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$tap_x2 - 0.2}]] [um [expr {$y + 0.085}]]
    rect mcon [um [expr {$tap_x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$tap_x2 - 0.2}]] [um [expr {$y + 0.085}]]
}

puts "control: placing tier 1"

# Place the enable inverters and run gate
transistor 1 MI1P p 2 0.5 8.20 {VCC EN EN_N}
transistor 1 MI1N n 1 0.5 8.20 {VSS EN EN_N}
transistor 1 MI2P p 2 0.5 9.58 {VCC EN_N EN_REF}
transistor 1 MI2N n 1 0.5 9.58 {VSS EN_N EN_REF}
transistor 1 MBP1 p 1 0.5 10.96 {RUN_N EN_REF VCC}
transistor 1 MBN1 n 1 0.5 10.96 {RUN_N EN_REF RUN_MID}
transistor 1 MBP2 p 1 0.5 12.34 {VCC OK RUN_N}
transistor 1 MBN2 n 1 0.5 12.34 {RUN_MID OK VSS}

# Place the tap A request, break-before-make and switch
transistor 1 MARP1 p 1 0.5 13.72 {A_REQ_N EN_H VCC}
transistor 1 MARN1 n 1 0.5 13.72 {A_REQ_N EN_H A_REQ_MID}
transistor 1 MARP2 p 1 0.5 15.10 {VCC SEL_A A_REQ_N}
transistor 1 MARN2 n 1 0.5 15.10 {A_REQ_MID SEL_A VSS}
transistor 1 MAQP p 1 0.5 16.48 {VCC A_REQ_N A_REQ}
transistor 1 MAQN n 1 0.5 16.48 {VSS A_REQ_N A_REQ}
transistor 1 MAGP1 p 2 0.5 17.86 {VCC A_REQ A_GROUND_MID}
transistor 1 MAGN1 n 1 0.5 17.86 {A_GROUND A_REQ VSS}
transistor 1 MAGP2 p 2 0.5 19.24 {A_GROUND_MID A_ON A_GROUND}
transistor 1 MAGN2 n 1 0.5 19.24 {VSS A_ON A_GROUND}
transistor 1 MAOP1 p 2 4 20.62 {VCC A_REQ_N A_ON_MID}
transistor 1 MAON1 n 1 4 20.62 {A_ON A_REQ_N VSS}
transistor 1 MAOP2 p 2 4 25.50 {A_ON_MID A_GROUND A_ON}
transistor 1 MAON2 n 1 4 25.50 {VSS A_GROUND A_ON}
transistor 1 MANP p 1 4 30.38 {VCC A_ON A_ON_N}
transistor 1 MANN n 1 4 30.38 {VSS A_ON A_ON_N}
transistor 1 MAPD n 1 0.5 35.26 {TAP_A A_GROUND VSS}
transistor 1 MATP p 6 1 36.055 {TAPA A_ON_N TAP_A}
transistor 1 MATN n 6 1 37.345 {TAP_A A_ON TAPA}

puts "control: placing tier 2"

# Place the run and enable buffers
transistor 2 MRP p 2 0.5 8.20 {VCC RUN_N RUN}
transistor 2 MRN n 1 0.5 8.20 {VSS RUN_N RUN}
transistor 2 MEP p 4 0.5 9.58 {VCC RUN EN_B}
transistor 2 MEN n 2 0.5 9.58 {VSS RUN EN_B}
transistor 2 MHP p 1 0.5 10.96 {VCC EN_B EN_H}
transistor 2 MHN n 0.5 0.5 10.96 {VSS EN_B EN_H}

# Place the tap B request, break-before-make and switch
transistor 2 MBRP1 p 1 0.5 12.34 {B_REQ_N EN_H VCC}
transistor 2 MBRN1 n 1 0.5 12.34 {B_REQ_N EN_H B_REQ_MID}
transistor 2 MBRP2 p 1 0.5 13.72 {VCC SEL_B B_REQ_N}
transistor 2 MBRN2 n 1 0.5 13.72 {B_REQ_MID SEL_B VSS}
transistor 2 MBQP p 1 0.5 15.10 {VCC B_REQ_N B_REQ}
transistor 2 MBQN n 1 0.5 15.10 {VSS B_REQ_N B_REQ}
transistor 2 MBGP1 p 2 0.5 16.48 {VCC B_REQ B_GROUND_MID}
transistor 2 MBGN1 n 1 0.5 16.48 {B_GROUND B_REQ VSS}
transistor 2 MBGP2 p 2 0.5 17.86 {B_GROUND_MID B_ON B_GROUND}
transistor 2 MBGN2 n 1 0.5 17.86 {VSS B_ON B_GROUND}
transistor 2 MBOP1 p 2 4 19.24 {VCC B_REQ_N B_ON_MID}
transistor 2 MBON1 n 1 4 19.24 {B_ON B_REQ_N VSS}
transistor 2 MBOP2 p 2 4 24.12 {B_ON_MID B_GROUND B_ON}
transistor 2 MBON2 n 1 4 24.12 {VSS B_GROUND B_ON}
transistor 2 MBNP p 1 4 29.00 {VCC B_ON B_ON_N}
transistor 2 MBNN n 1 4 29.00 {VSS B_ON B_ON_N}
transistor 2 MBPD n 1 0.5 33.88 {TAP_B B_GROUND VSS}
transistor 2 MBTP p 6 1 34.675 {TAPB B_ON_N TAP_B}
transistor 2 MBTN n 6 1 35.965 {TAP_B B_ON TAPB}

puts "control: drawing pins"

# Draw the signal pins on their margin slots
signal_pin EN 0 6
signal_pin OK 1 10
signal_pin EN_REF 2 14
signal_pin SEL_A 3 18
signal_pin TAPA 4 22
signal_pin TAP_A 5 32
signal_pin EN_H 6 36
signal_pin EN_B 0 40
signal_pin SEL_B 1 44
signal_pin TAPB 2 48
signal_pin TAP_B 3 52

# Give RUN_N a slot to cross between the tiers
set column(RUN_N) 7

puts "control: routing"

# Route tier 1, counting tracks up from its NMOS row
foreach {net track} {
    EN 0  EN_N 1  RUN_MID 2  OK 3  A_REQ_MID 4  A_GROUND_MID 5  A_ON_MID 6  RUN_N 7  EN_REF 8
    A_REQ_N 9  A_REQ 10  A_GROUND 11  EN_H 12  SEL_A 13  A_ON 14  A_ON_N 15  TAP_A 16  TAPA 17
} {
    draw_net 1 $net $track
}

# Route tier 2, counting tracks down from its NMOS row
foreach {net track} {
    TAPB 0  TAP_B 1  SEL_B 2  B_ON_N 3  B_ON 4  B_GROUND 5  B_REQ 6  B_REQ_N 7  EN_B 8
    EN_H 9  RUN 10  RUN_N 11  B_REQ_MID 12  B_GROUND_MID 13  B_ON_MID 14
} {
    draw_net 2 $net $track
}

# Join each margin column from end to end
foreach net [array names column] {
    set ys [lsort -real $column_y($net)]
    wire m2 0.28 [slot_x $column($net)] [lindex $ys 0] [slot_x $column($net)] [lindex $ys end]
}

puts "control: drawing rails and wells"

# Draw the supply rails over their taps
# The VSS rails are wider because the thick-oxide marker grows 0.185 um past
# the taps, and the cell's box must cover it.
supply_rail $vss_rail(1) 0.2 $east mvpsubdiff 7.9 [expr {$east - 0.5}] 0.45
supply_rail $vss_rail(2) 7.0 $east mvpsubdiff 7.9 [expr {$east - 0.5}] 0.45
supply_rail $vcc_rail 0.2 $east mvnsubdiff 8.2 37.8 0.4
rect nwell 7.8 20.2 38.2 34.6

# Tie the upper VSS rail down the margin
rect m2 7.1 0.3 7.7 54.5
rect via1 7.15 0.4 7.65 1.0
rect via1 7.15 53.8 7.65 54.4

# Draw the supply pins
pin m3 0 0 2 4 VSS
rect m2 0.3 0.3 1.7 1.1
rect via1 0.4 0.4 1.6 1.0
rect via2 0.4 0.4 1.6 1.0
pin m3 0 26 2 30 VCC
rect m2 0.3 27.0 1.7 27.8
rect via1 0.4 27.1 1.6 27.7
rect via2 0.4 27.1 1.6 27.7

puts "control: writing cells"
writeall force
quit -noprompt
