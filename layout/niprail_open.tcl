# Regulator assembly
source [file join [file dirname [info script]] common.tcl]

# Leaves in two columns about a wiring channel, listed top to bottom. The west
# column is turned over, so its pins face the channel; the Miller array has
# its pins on its east edge already.
set west {niprail_miller niprail_supervisor niprail_control}
set east {niprail_pass niprail_divider niprail_amp niprail_units niprail_bias}
set gap 4.0
set channel_margin 4.0

# Channel lanes, metal-2 tracks west to east, with their widths
set lanes {
    VOUT 2 VSS 3 GATE 1 NBIAS 1 NB 1 VCC 2 VCC_PASS 1 EN_REF 1 EN_H 1 EN_B 1
    TAIL 1 DETECT 1 FBG 1 FB 1 VREF 1 IREF 1 TAPA 1 TAPB 1 OK 1 EN 1
    SEL_A 1 SEL_B 1 TAP_A 1 TAP_B 1
}
set spacing 1.2
set external {VSS FBG FB VREF IREF EN SEL_A SEL_B TAP_A TAP_B}

# Read the leaves' port order and the top level's instances from the netlists
proc ports_of {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "no .subckt $cell in $path"
    }
    return $ports
}
proc instances_of {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase "\\.subckt\\s+$cell\\s\[^\\n\]*\\n(.*?)\\.ends" $text -> body]} {
        error "no .subckt $cell in $path"
    }
    set result {}
    foreach line [split $body \n] {
        if {[regexp {^x(\S+)\s+(.*)\s+(\S+)$} [string trim $line] -> name nets leaf]} {
            dict set result $leaf $nets
        }
    }
    return $result
}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set connections [instances_of [file join $root spice niprail.spice] niprail_open]

# Size of each leaf and the rectangles of its pins, in um
set scale 0.005
set leaves {}
foreach cell [concat $west $east] {
    load $cell
    select top cell
    set bounds [lmap value [box values] {expr {$value * $scale}}]
    set pins {}
    foreach port [ports_of [file join $root build netlist $cell.spice] $cell] {
        dict set pins $port [label_box $port]
    }
    dict set leaves $cell [dict create bounds $bounds pins $pins]
}

# Column widths and heights
proc width {cell} {
    lassign [dict get $::leaves $cell bounds] x1 y1 x2 y2
    expr {$x2 - $x1}
}
proc height {cell} {
    lassign [dict get $::leaves $cell bounds] x1 y1 x2 y2
    expr {$y2 - $y1}
}
set west_width [tcl::mathfunc::max {*}[lmap cell $west {width $cell}]]
set channel_width [expr {2 * $channel_margin - $spacing}]
foreach {net size} $lanes {
    set channel_width [expr {$channel_width + $size + $spacing}]
}
set west_height [expr {([llength $west] - 1) * $gap}]
foreach cell $west {
    set west_height [expr {$west_height + [height $cell]}]
}
set east_height [expr {([llength $east] - 1) * $gap}]
foreach cell $east {
    set east_height [expr {$east_height + [height $cell]}]
}
set top [expr {max($west_height, $east_height)}]
set channel_west $west_width
set channel_east [expr {$west_width + $channel_width}]

load niprail_open

# Place the columns from the top down; return each pin in cell coordinates
set pins {}
foreach side {west east} cells [list $west $east] {
    set y $top
    foreach cell $cells {
        lassign [dict get $leaves $cell bounds] x1 y1 x2 y2
        set y [expr {$y - ($y2 - $y1)}]
        set x [expr {$side eq "west" ? $channel_west - ($x2 - $x1) : $channel_east}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell
        set flip [expr {$side eq "west" && $cell ne "niprail_miller"}]
        if {$flip} {
            sideways
        }
        set nets [dict get $connections $cell]
        foreach port [ports_of [file join $root build netlist $cell.spice] $cell] net $nets {
            lassign [dict get $leaves $cell pins $port] px1 py1 px2 py2
            if {$flip} {
                set rect [list [expr {$x + $x2 - $px2}] [expr {$y + $py1 - $y1}] [expr {$x + $x2 - $px1}] [expr {$y + $py2 - $y1}]]
            } else {
                set rect [list [expr {$x + $px1 - $x1}] [expr {$y + $py1 - $y1}] [expr {$x + $px2 - $x1}] [expr {$y + $py2 - $y1}]]
            }
            dict lappend pins $net [list $side $rect $cell]
        }
        set y [expr {$y - $gap}]
    }
}
set bottom [expr {$top - max($west_height, $east_height)}]

# Lane positions
set x [expr {$channel_west + $channel_margin}]
set lane_x {}
foreach {net size} $lanes {
    dict set lane_x $net [expr {$x + $size / 2.0}]
    set x [expr {$x + $size + $spacing}]
}
proc lane {net} {
    list [dict get $::lane_x $net] [dict get $::lanes $net]
}

# Straps: metal 4 resistors over the channel, their top ends on the pass
# device's VCC and VOUT pins, their bottom ends on the VCC and VOUT tracks
set strap [sky130::sky130_fd_pr__res_generic_m4_defaults]
dict set strap w 10
dict set strap l 200
set ends {}
foreach net {VCC_PASS VOUT_PASS} track {VCC VOUT} name {RVCC RVOUT} {
    foreach entry [dict get $pins $net] {
        if {[lindex $entry 2] eq "niprail_pass"} {
            lassign [lindex $entry 1] px1 py1 px2 py2
        }
    }
    lassign [lane $track] tx size
    set sx [expr {$tx - $size / 2.0}]
    set sy [expr {$py1 + 1 - 200.57}]
    box ${sx}um ${sy}um ${sx}um ${sy}um
    magic::gencell sky130::sky130_fd_pr__res_generic_m4 $name {*}$strap

    # Top end: the pass device's pin runs west in metal 3 under the strap
    rect m4 $sx [expr {$sy + 200.285}] [expr {$sx + 10}] $py2
    rect m3 $sx $py1 $px2 $py2
    rect via3 [expr {$sx + 0.5}] [expr {$py1 + 1.5}] [expr {$sx + 9.5}] [expr {$py2 - 0.5}]

    # Bottom end: onto its track, which is where the pin of the regulator is
    rect m4 $sx [expr {$sy - 4}] [expr {$sx + 10}] [expr {$sy + 0.285}]
    vias m2 m4 [expr {$tx - $size / 2.0}] [expr {$sy - 3.5}] [expr {$tx + $size / 2.0}] [expr {$sy - 0.5}]
    dict lappend pins $track [list strap [list $sx [expr {$sy - 4}] [expr {$sx + 10}] $sy]]
    box ${sx}um [expr {$sy - 4}]um [expr {$sx + 10}]um ${sy}um
    label $track c m4
    port make
}

# Stubs: east pins in metal 3, west pins in metal 1 from a short metal-3 lead
foreach {net entries} $pins {
    if {![dict exists $lane_x $net]} {
        continue
    }
    lassign [lane $net] tx size
    set low [expr {$net in $external ? $bottom : 1e9}]
    set high -1e9
    foreach entry $entries {
        lassign $entry side rect
        lassign $rect x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        set left [expr {$tx - $size / 2.0}]
        set right [expr {$tx + $size / 2.0}]
        switch $side {
            east {
                rect m3 $left $y1 $x2 $y2
                vias m2 m3 $left [expr {$y1 + 0.3}] $right [expr {$y2 - 0.3}]
            }
            west {
                set lead [expr {$x2 + 3}]
                rect m3 $x1 $y1 [expr {$lead + 0.3}] $y2
                vias m1 m3 [expr {$lead - 1.5}] [expr {$y1 + 0.3}] $lead [expr {$y2 - 0.3}]
                rect m1 [expr {$lead - 1.5}] $y1 $right $y2
                vias m1 m2 $left [expr {$y1 + 0.3}] $right [expr {$y2 - 0.3}]
            }
        }
    }
    rect m2 [expr {$tx - $size / 2.0}] $low [expr {$tx + $size / 2.0}] $high

    # Name the track: a pin at the bottom edge, or a plain label for probes
    if {$net in $external} {
        box [expr {$tx - $size / 2.0}]um ${bottom}um [expr {$tx + $size / 2.0}]um [expr {$bottom + 2}]um
        label $net c m2
        port make
    } elseif {$net ni {VCC VOUT}} {
        box [expr {$tx - $size / 2.0}]um [expr {$high - 1}]um [expr {$tx + $size / 2.0}]um ${high}um
        label $net c m2
    }
}

# Probed nets that no track carries
lassign [lindex [dict get $pins CLAMP] 0 1] x1 y1 x2 y2
box ${x1}um ${y1}um ${x2}um ${y2}um
label CLAMP c m3

# Write only the cells made here. Written again from this session, a leaf's
# generated devices would lose their 5 nm detail.
writeall force niprail_open {*}[lsearch -all -inline [cellname list allcells] sky130_fd_pr__res_generic_m4_*]
quit -noprompt
