# Miller capacitor layout
source [file join [file dirname [info script]] common.tcl]

load niprail_miller

# Set the floor plan
# A unit's bottom plate is 31.86 um by 30.4 um with its contact column on the east side, and
# the gaps keep 1.2 um between the MIM layers of neighbours.
set columns 5
set rows 5
set pitch_x 32.26
set pitch_y 31.2
set plate 30.4
set bottom 4.0
set dummies {{0 4} {4 4}}
set array_east [expr {($columns - 1) * $pitch_x + 31.86}]
set array_north [expr {$bottom + ($rows - 1) * $pitch_y + $plate}]
set east [expr {$array_east + 3.0}]

# Place every unit as its own generated cell, so no two share a plate
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 30
dict set p l 30
set count 0
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [um [expr {$column * $pitch_x}]]
        set y [um [expr {$bottom + $row * $pitch_y}]]
        box ${x}um ${y}um ${x}um ${y}um
        if {[list $column $row] in $dummies} {
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 dummy_${column}_$row {*}$p
        } else {
            incr count
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_$count {*}$p
        }
    }
}
puts "miller: $count units and [llength $dummies] dummies"

# Merge the bottom plates into one metal 3 sheet
rect m3 0 [um $bottom] [um $array_east] [um $array_north]

# Chain the top plates of each column down to a metal 4 bus
rect m4 2 0 [um $east] 3
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    set low 1.5
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row * $pitch_y}]
        if {[list $column $row] in $dummies} {
            break
        }
        rect m4 [um [expr {$x + 2}]] [um $low] [um [expr {$x + 28}]] [um [expr {$y + 0.5}]]
        set low [expr {$y + 29.9}]
    }
}

# Short each dummy's top plate to its own bottom plate contact
foreach place $dummies {
    lassign $place column row
    set x [expr {$column * $pitch_x}]
    set y [expr {$bottom + $row * $pitch_y}]
    rect m4 [um [expr {$x + 29.9}]] [um [expr {$y + 2}]] [um [expr {$x + 31.5}]] [um [expr {$y + 28}]]
}

# Draw the pins on the east edge
rect m3 [um $array_east] 6 [um $east] 10
vias m3 m4 [um [expr {$east - 1.8}]] 0.2 [um [expr {$east - 0.2}]] 2.8
pin m3 [um [expr {$east - 2}]] 0 [um $east] 4 TOP
pin m3 [um [expr {$east - 2}]] 6 [um $east] 10 BOT

writeall force
quit -noprompt
