# Delivered regulator
source [file join [file dirname [info script]] common.tcl]

# Read the open view's pins
load niprail_open
select top cell
set corner [lmap value [lrange [box values] 0 1] {expr {$value * 0.005}}]
set pins {}
foreach port {VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B BO_A BO_B FB FBG} {
    dict set pins $port [label_box $port]
}

# Place the open view at the origin
load niprail
box [lindex $corner 0]um [lindex $corner 1]um [lindex $corner 0]um [lindex $corner 1]um
getcell niprail_open

# Close the loop: a short metal-2 bridge from FB to FBG at the bottom edge
lassign [dict get $pins FB] fx1 fy1 fx2 fy2
lassign [dict get $pins FBG] gx1 gy1 gx2 gy2
rect m2 [expr {min($fx1, $gx1)}] $fy1 [expr {max($fx2, $gx2)}] $fy2

# Label the delivered pins on the same shapes, with their direction and use
set classes {VCC inout VSS inout VOUT output VREF input IREF input EN input
    SEL_A input SEL_B input TAP_A output TAP_B output BO_A output BO_B output}
set uses {VCC power VSS ground VOUT power}
dict for {port rect} $pins {
    if {$port in {FB FBG}} {
        continue
    }
    lassign $rect x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c [expr {$port in {VCC VOUT} ? "m4" : "m2"}]
    port make
    port class [dict get $classes $port]
    port use [expr {[dict exists $uses $port] ? [dict get $uses $port] : "signal"}]
}

# Write only the cell made here, as in the assembly
writeall force niprail
quit -noprompt
