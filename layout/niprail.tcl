# Delivered regulator
source [file join [file dirname [info script]] common.tcl]
set scale 0.005

# Read the open view's pins
load niprail_open
select top cell
set bounds [box values]
set pins {}
foreach port {VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B FB FBG} {
    box values -999999 -999999 -999999 -999999
    findlabel $port
    set rect [box values]
    if {[lindex $rect 0] == -999999} {
        error "niprail_open has no label $port"
    }
    dict set pins $port [lmap value $rect {expr {$value * $scale}}]
}

# Place the open view at the origin
load niprail
box [expr {[lindex $bounds 0] * $scale}]um [expr {[lindex $bounds 1] * $scale}]um [expr {[lindex $bounds 0] * $scale}]um [expr {[lindex $bounds 1] * $scale}]um
getcell niprail_open

# Close the loop: a short metal-2 bridge from FB to FBG at the bottom edge
lassign [dict get $pins FB] fx1 fy1 fx2 fy2
lassign [dict get $pins FBG] gx1 gy1 gx2 gy2
rect m2 [expr {min($fx1, $gx1)}] $fy1 [expr {max($fx2, $gx2)}] $fy2

# Label the delivered pins on the same shapes
dict for {port rect} $pins {
    if {$port in {FB FBG}} {
        continue
    }
    lassign $rect x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c [expr {$port in {VCC VOUT} ? "m4" : "m2"}]
    port make
}

# Write only the cell made here, as in the assembly
writeall force niprail
quit -noprompt
