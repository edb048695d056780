# Bias switch layout
source [file join [file dirname [info script]] common.tcl]

load niprail_bias

# Pin rows, each with an m2 line running east from its pin
set rows {VSS 2 IREF 7 NBIAS 11 NB 15 EN_REF 19 EN_H 23 EN_B 27}
foreach {net y} $rows {
    set row($net) $y
    if {$net eq "VSS"} {
        pin m3 0 0 2 4 VSS
    } else {
        pin m3 0 [expr {$y - 1}] 2 [expr {$y + 1}] $net
    }
    via m2 m3 0.6 [expr {$y - 0.4}] 1.6 [expr {$y + 0.4}]
}

# Substrate ring on VSS
set ring {2.4 1.0 11.6 28.6}
tap_ring mvpsubdiff mvpsubdiffcont {*}$ring
set xa [expr {[lindex $ring 0] + 0.3}]
set xb [expr {[lindex $ring 2] - 0.3}]
bar m2 0.8 0.4 [expr {$xa + 0.2}] $row(VSS)
via m1 m2 [expr {$xa - 0.13}] [expr {$row(VSS) - 0.3}] [expr {$xa + 0.13}] [expr {$row(VSS) + 0.3}]

# Switches: name, x, width, diffusion bottom, gate, west and east terminals
set length 0.5
set switches {
    XMsw    5.0  4 13.5 EN_REF IREF  NBIAS
    XMpass  7.5  1 20.5 EN_H   NBIAS NB
    XMshunt 10.0 1 24.5 EN_B   NB    VSS
}
set half_pitch [expr {($length + 0.29) / 2.0}]
foreach {name x width bottom gate west east} $switches {
    set p [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
    dict set p w $width
    dict set p l $length
    dict set p guard 0
    dict set p botc 0

    # Place the device; without a bottom gate contact its poly ends 0.13 um under the diffusion
    set left [expr {$x - $half_pitch - 0.145}]
    set low [expr {$bottom - 0.13}]
    box ${left}um ${low}um ${left}um ${low}um
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name {*}$p

    # Run the gate contact up to its row
    set top [expr {$bottom + $width}]
    set y $row($gate)
    rect m1 [expr {$x - 0.2}] [expr {$top + 0.16}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    via m1 m2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    bar m2 0.8 0.4 [expr {$x + 0.2}] $y

    # Run each strip down to its row, or the VSS strip east into the ring
    foreach {net side} [list $west -1 $east 1] {
        set strip [expr {$x + $side * $half_pitch}]
        if {$net eq "VSS"} {
            rect m1 $strip [expr {$bottom + 0.2}] [expr {$xb + 0.2}] [expr {$top - 0.2}]
            continue
        }
        set y $row($net)
        rect m1 [expr {$strip - 0.115}] [expr {$y - 0.3}] [expr {$strip + 0.115}] [expr {$bottom + 0.1}]
        via m1 m2 [expr {$strip - 0.13}] [expr {$y - 0.2}] [expr {$strip + 0.13}] [expr {$y + 0.2}]
        bar m2 0.8 0.4 [expr {$strip + 0.2}] $y
    }
    puts "bias: $name placed and wired"
}

writeall force
quit -noprompt
