# Supply supervisor
source [file join [file dirname [info script]] common.tcl]
load niprail_supervisor

# Set the geometry
# The NMOS row and the short PMOS row face one channel of metal 3 tracks.
# The long stack devices sit above the VCC rail in three wells. The deglitch
# MIM units sit above the stack and the BELOW capacitor east of it, because
# rule capm.10 allows nothing below metal 2 under a MIM plate.
set vss_rail 0.7
set n_edge 4.35
set p_edge 10.75
set first_track 5.05
set track_step 0.7
set vcc_rail 13.45
set stack_x 7.88
set mim_y 25.8
set mim_x 5.7
set east 57.98

# Draw one net's track, its stubs and its margin column
proc draw_net {net track {straps {}}} {
    global first_track track_step terminals
    net_track $net [expr {$first_track + $track_step * $track}] $terminals($net) $straps
}

# Paint a metal 1 strap over a tap row
proc tap_row {y x1 x2 tap half} {
    rect m1 $x1 [um [expr {$y - $half}]] $x2 [um [expr {$y + $half}]]
    rect $tap $x1 [um [expr {$y - 0.25}]] $x2 [um [expr {$y + 0.25}]]
    rect locali [um [expr {$x1 + 0.12}]] [um [expr {$y - 0.165}]] [um [expr {$x2 - 0.12}]] [um [expr {$y + 0.165}]]
    rect ${tap}cont [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
    rect mcon [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
}

puts "supervisor: placing the channel rows"

# Place the enable switches and the comparator tail
channel_transistor MDSW n 1 0.5 7.88 {NOBIAS EN_REF DETECT}
channel_transistor MDOFF p 1 0.5 7.88 {NOBIAS EN_REF VCC}
channel_transistor MTSW n 1 0.5 9.26 {TAIL EN_REF SINK}
channel_transistor MT n 1 8 10.64 {SINK NBIAS VSS}

# Place the comparator with its mirror and hysteresis
channel_transistor M3 p 2 4 11.10 {MIRROR MIRROR MIRRORTOP}
channel_transistor M4 p 2 4 15.98 {MIRRORTOP MIRROR ABOVE}
channel_transistor M1 n 1 4 19.52 {TAIL TAP MIRROR}
channel_transistor MHSW n 1 0.5 24.40 {MIRROR OK HYST}
channel_transistor M1H n 3 4 25.78 {HYST TAP TAIL}
channel_transistor M2 n 1 4 30.66 {TAIL VREF ABOVE}
channel_transistor MMS p 1 0.5 35.54 {VCC NOBIAS MIRRORTOP}
channel_transistor MCLR n 1 0.5 35.54 {ABOVE NOBIAS VSS}

# Place the output stages
channel_transistor MIP p 1 8 36.92 {VCC ABOVE BELOW}
channel_transistor MIN n 1 8 36.92 {VSS ABOVE BELOW}
channel_transistor MOP1 p 2 0.5 45.80 {OUTMID BELOW VCC}
channel_transistor MON1 n 1 0.5 45.80 {VSS BELOW OK}
channel_transistor MOP2 p 2 0.5 47.18 {OK NOBIAS OUTMID}
channel_transistor MON2 n 1 0.5 47.18 {OK NOBIAS VSS}

puts "supervisor: placing the stack"

# Place the long devices in pairs, one pair a row
# Each pair shares one gate bus, and the middle node is a short bridge.
set pair_x [expr {$stack_x + 20.88}]
set right_strip [expr {$pair_x + 20.435}]
row_device MPUB p 0.42 20 $stack_x 14.15 1
row_device MPUA p 0.42 20 $pair_x 14.15 1
row_device MS1B p 0.5 20 $stack_x 15.81 0
row_device MS1A p 0.5 20 $pair_x 15.81 0
row_device MS2A p 0.5 20 $stack_x 20.0 1
row_device MS2B p 0.5 20 $pair_x 20.0 1
row_device MS3B p 0.5 20 $stack_x 24.35 1
row_device MS3A p 0.5 20 $pair_x 24.35 1

# Bridge the middle nodes
foreach bottom {14.15 15.81 20.0 24.35} w {0.42 0.5 0.5 0.5} {
    rect m1 28.2 $bottom 29.02 [um [expr {$bottom + $w}]]
}

# Join the gate buses
rect m1 7.91 14.775 49.03 15.605
rect m1 8.19 20.705 49.925 20.935
rect m1 7.91 25.055 49.03 25.285

# Tie STACK1 from the first pair up to the second pair and its tap
rect m1 7.91 15.5 8.14 20.2
tap_row 19.3 7.9 48.9 mvnsubdiff 0.3

# Tie TAP from the second pair's bus up to the third pair and its tap
rect m1 49.08 20.4 49.31 20.8
rect m1 49.08 20.85 49.31 24.5
tap_row 23.65 8.5 49.31 mvnsubdiff 0.3

# Tie the third pair's bus down to the VSS rail
rect m1 7.91 24.6 8.14 25.2
rect m1 7.3 24.45 8.14 24.75
via12 7.435 24.6
via12 7.435 $vss_rail
wire m2 0.14 7.435 24.6 7.435 $vss_rail

# Tie the VCC ends of the first two pairs
rect m1 49.08 $vcc_rail 49.31 14.36
via12 $right_strip 14.36
via12 $right_strip 16.06
wire m2 0.26 $right_strip 14.36 $right_strip 16.06

# Take NOBIAS and TAP down to the channel
lappend terminals(NOBIAS) [list sd [expr {$stack_x + 0.145}] 14.36]
lappend terminals(TAP) [list sd 49.795 20.82]

puts "supervisor: placing the capacitors"

# Place the deglitch units side by side above the stack, their bottom plates abutting
# The generator puts the bottom plate's lower-left corner at the box.
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 22.6
dict set p l 22.6
box ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CNB1 {*}$p
set x [expr {$mim_x + 24.46}]
box ${x}um ${mim_y}um ${x}um ${mim_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CNB2 {*}$p

# Place the BELOW capacitor east of the stack
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 4
dict set p l 4
box 52.12um 14.5um 52.12um 14.5um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CV {*}$p

# Strap the top plates down to their tracks over the stack
rect m4 11.7 8.4 12.3 [expr {$mim_y + 0.7}]
rect m4 39.7 8.4 40.3 [expr {$mim_y + 0.7}]
rect m4 53.7 6.3 54.3 15.2

# Tie the bottom plates to the VCC rail in metal 3 beside the stack's middle,
# and the BELOW capacitor's up to the deglitch pair's
rect m2 26.15 13.1 26.95 13.8
rect via1 26.2 13.15 26.9 13.75
rect via2 26.2 13.15 26.9 13.75
rect m3 26.15 13.1 26.95 [expr {$mim_y + 0.5}]
rect m3 52.5 18.5 54.4 [expr {$mim_y + 0.5}]

puts "supervisor: drawing pins"

# Draw the signal pins on their margin slots
signal_pin DETECT 4 6
signal_pin EN_REF 2 17.45
signal_pin NBIAS 1 21.45
signal_pin VREF 0 25.45
signal_pin OK 3 29.45

puts "supervisor: routing"

# Route the channel, counting tracks up from the NMOS row
draw_net VREF 0
draw_net OUTMID 0
draw_net NBIAS 1
draw_net ABOVE 1
draw_net EN_REF 2
draw_net MIRROR 2
draw_net HYST 2
draw_net BELOW 2 54.0
draw_net OK 3
draw_net DETECT 4
draw_net SINK 4
draw_net MIRRORTOP 4
draw_net NOBIAS 5 {12.0 40.0}
draw_net TAIL 6
draw_net TAP 7

# Join each margin column from end to end
foreach net [array names column] {
    set ys [lsort -real $column_y($net)]
    wire m2 0.28 [slot_x $column($net)] [lindex $ys 0] [slot_x $column($net)] [lindex $ys end]
}

puts "supervisor: drawing rails and wells"

# Draw the supply rails over their taps
# The rails run to the east edge because the capacitor cells' own box stops
# short of their plates, and the cell's box must cover them.
tap_row $vss_rail 6.2 57.5 mvpsubdiff 0.4
rect m1 0.2 0.3 $east 1.1
tap_row $vcc_rail 7.8 49.3 mvnsubdiff 0.4
rect m1 0.2 13.05 $east 13.85

# Draw the VCC, STACK1 and TAP wells
rect nwell 7.4 10.25 49.75 16.65
rect nwell 7.4 18.7 49.75 21.0
rect nwell 7.4 23.05 49.75 25.35

# Draw the supply pins
pin m3 0 0 2 4 VSS
rect m2 0.3 0.3 1.7 1.1
rect via1 0.4 0.4 1.6 1.0
rect via2 0.4 0.4 1.6 1.0
pin m3 0 11.45 2 15.45 VCC
rect m2 0.3 13.05 1.7 13.85
rect via1 0.4 13.15 1.6 13.75
rect via2 0.4 13.15 1.6 13.75

puts "supervisor: writing cells"
writeall force
quit -noprompt
