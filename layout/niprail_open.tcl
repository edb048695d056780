# Regulator assembly
source [file join [file dirname [info script]] common.tcl]

# Floor plan
# The Miller array stands on the west. East of it, a column two leaves wide
# faces a channel of metal-2 lanes. The west half is turned over so that its
# pins face the channel, and the east half keeps its pins on its west edge.
# Both halves are listed bottom to top. The brown-out leaf fills the corner
# west of the control leaf and the supervisor, against the Miller array.
set west {niprail_control niprail_supervisor niprail_units}
set corner niprail_brownout
set east {niprail_amp niprail_divider niprail_pass}
set gap 2.0
set miller_gap 2.0
set channel_margin 4.0
set amp_lift 1.5

# Leaves beside the east half, with their offsets from the leaf they stand east
# of. Their pins reach the channel in metal 4 over that leaf, which has no
# metal 4 of its own, and each needs a free row at the channel's edge. Lifting
# the amplifier 1.5 um puts the bias switches' pins between its own, and the
# boost leaf's pins come level with the divider's unused middle.
set beside {
    niprail_bias  {niprail_amp 1.5 -1.5}
    niprail_boost {niprail_divider 1.5 -26.9}
}

# Channel lanes, west to east, with their widths. The VCC lane lies under the
# supply strap's pin end, so it is placed by the strap.
set lanes {
    GATE 1 VOUT 1 VSS 2 FBG 1 FB 1 VREF 1 IREF 1 EN 1 SEL_A 1 SEL_B 1 TAP_A 1
    TAP_B 1 TAPA 1 TAPB 1 VCC 1 VCC_PASS 1 TAIL 1 NB 1 NBIAS 1 EN_REF 1 EN_H 1
    EN_B 1 DETECT 1 OK 1
}
set spacing 0.5
set external {VSS FBG FB VREF IREF EN SEL_A SEL_B TAP_A TAP_B}

# Straps: res_generic_m4 of w = 10 and l = 200, folded once. The kit's snake
# geometry adds its finger spacing to the length, so each finger is 99.8 um.
# The spacing is 0.4 um because the generator's own 0.14 um fails rule m4.5ab
# of the kit's KLayout deck.
set strap [sky130::sky130_fd_pr__res_generic_m4_defaults]
dict set strap w 10
dict set strap l 99.8
dict set strap nx 2
dict set strap snake 1
dict set strap res_spacing 0.4
set finger 10.0
set finger_gap 0.4
set strap_width [expr {2 * $finger + $finger_gap}]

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
foreach cell [concat niprail_miller $west $east [dict keys $beside] $corner] {
    load $cell
    select top cell
    set bounds [lmap value [box values] {expr {$value * $scale}}]
    set pins {}
    foreach port [ports_of [file join $root build netlist $cell.spice] $cell] {
        dict set pins $port [label_box $port]
    }
    dict set leaves $cell [dict create bounds $bounds pins $pins]
}
proc width {cell} {
    lassign [dict get $::leaves $cell bounds] x1 y1 x2 y2
    expr {$x2 - $x1}
}
proc height {cell} {
    lassign [dict get $::leaves $cell bounds] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# Measure the brown-out leaf's upper part, above the control leaf's height,
# which must clear the supervisor
load $corner
lassign [dict get $leaves $corner bounds] x1 y1 x2 y2
box ${x1}um [expr {$y1 + [height niprail_control]}]um ${x2}um ${y2}um
select area
set corner_upper [expr {[lindex [select bbox] 2] * $scale - $x1}]
select clear

# Place the lanes. VCC goes under the supply strap's west finger, which stands
# one strap and a spacing east of the output strap, centred on the VOUT lane.
set column_width [tcl::mathfunc::max {*}[lmap cell $west {width $cell}] \
    [expr {[width $corner] + $gap + [width niprail_control]}] \
    [expr {$corner_upper + $gap + [width niprail_supervisor]}]]
set channel_west [expr {[width niprail_miller] + $miller_gap + $column_width}]
set x [expr {$channel_west + $channel_margin}]
set lane_x {}
foreach {net size} $lanes {
    if {$net eq "VCC"} {
        set vcc_x [expr {[dict get $lane_x VOUT] + $strap_width + $finger_gap + 0.2}]
        if {$x + $size / 2.0 > $vcc_x} {
            error "too many lanes west of VCC: [expr {$x + $size / 2.0}] against $vcc_x"
        }
        set x [expr {$vcc_x - $size / 2.0}]
    }
    dict set lane_x $net [expr {$x + $size / 2.0}]
    set x [expr {$x + $size + $spacing}]
}
proc lane {net} {
    list [dict get $::lane_x $net] [dict get $::lanes $net]
}

# The east half starts past the last lane and past the supply strap, leaving
# room for the drops from metal 4 at its edge
set drop 1.4
set strap_east [expr {[dict get $lane_x VCC] - $finger / 2.0 + $strap_width}]
set channel_east [expr {max($x + $channel_margin - $spacing, $strap_east + 0.4 + $drop + 0.3)}]

# Stack each half from the bottom
set places {}
set y 0.0
foreach cell $west {
    lassign [dict get $leaves $cell bounds] x1 y1 x2 y2
    dict set places $cell [list [expr {$channel_west - ($x2 - $x1)}] $y 1]
    set y [expr {$y + ($y2 - $y1) + $gap}]
}
set top [expr {$y - $gap}]
set y $amp_lift
foreach cell $east {
    dict set places $cell [list $channel_east $y 0]
    set y [expr {$y + [height $cell] + $gap}]
}

# Align the pass leaf with the top edge
set pass_y [expr {$top - [height niprail_pass]}]
if {$pass_y < [lindex [dict get $places niprail_divider] 1] + [height niprail_divider] + $gap} {
    error "the east half is taller than the west half"
}
dict set places niprail_pass [list $channel_east $pass_y 0]
dict for {cell spot} $beside {
    lassign $spot neighbour dx dy
    lassign [dict get $places $neighbour] nx ny
    dict set places $cell [list [expr {$nx + [width $neighbour] + $dx}] [expr {$ny + $dy}] 0]
}
dict set places niprail_miller [list 0.0 0.0 0]
dict set places $corner [list [expr {[width niprail_miller] + $miller_gap}] 0.0 0]
if {[height $corner] > [lindex [dict get $places [lindex $west end]] 1] - $gap} {
    error "the brown-out leaf reaches the unit row"
}
puts "niprail_open: channel from $channel_west to $channel_east um, top at $top um"

load niprail_open

# Place the leaves; return each pin in cell coordinates with how it reaches the channel
set pins {}
dict for {cell spot} $places {
    lassign $spot x y flip
    lassign [dict get $leaves $cell bounds] x1 y1 x2 y2
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$flip} {
        sideways
    }
    set side [expr {$flip ? "west" : "east"}]
    if {[dict exists $beside $cell]} {
        set side over
    } elseif {$cell eq "niprail_miller"} {
        set side miller
    } elseif {$cell eq $corner} {
        set side corner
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
}

# List the rows at the channel's east edge that carry a stub, as net and y range
set taken {}
dict for {net entries} $pins {
    foreach entry $entries {
        lassign $entry side rect
        if {$side eq "east"} {
            lappend taken [list $net [lindex $rect 1] [lindex $rect 3]]
        }
    }
}

# Find the widest part of a y range that keeps 0.3 um from other nets' stubs
proc free_band {net low high} {
    set parts [list [list $low $high]]
    foreach row $::taken {
        lassign $row other y1 y2
        if {$other eq $net} {
            continue
        }
        set next {}
        foreach part $parts {
            lassign $part a b
            if {$y2 + 0.3 <= $a || $y1 - 0.3 >= $b} {
                lappend next $part
                continue
            }
            if {$y1 - 0.3 > $a} {
                lappend next [list $a [expr {$y1 - 0.3}]]
            }
            if {$y2 + 0.3 < $b} {
                lappend next [list [expr {$y2 + 0.3}] $b]
            }
        }
        set parts $next
    }
    set best {}
    foreach part $parts {
        if {![llength $best] || [lindex $part 1] - [lindex $part 0] > [lindex $best 1] - [lindex $best 0]} {
            set best $part
        }
    }
    if {![llength $best] || [lindex $best 1] - [lindex $best 0] < 0.6} {
        error "no free row at the channel's east edge for $net between $low and $high"
    }
    return $best
}

# Carry the pins beside the east half in metal 4 over their neighbour, down to
# metal 3 at the channel's edge, and on as ordinary east stubs
foreach {net entries} $pins {
    set kept {}
    foreach entry $entries {
        lassign $entry side rect cell
        if {$side ne "over"} {
            lappend kept $entry
            continue
        }
        lassign $rect x1 y1 x2 y2
        lassign [free_band $net $y1 $y2] low high
        set edge [expr {$channel_east - 0.3}]
        vias m3 m4 [expr {$x1 + 0.3}] [um [expr {$low + 0.1}]] [expr {$x2 - 0.3}] [um [expr {$high - 0.1}]]
        rect m4 [expr {$edge - $drop}] [um $low] $x2 [um $high]
        vias m3 m4 [expr {$edge - $drop + 0.1}] [um [expr {$low + 0.1}]] [expr {$edge - 0.1}] [um [expr {$high - 0.1}]]
        set stub [list [expr {$edge - $drop}] $low $edge $high]
        lappend kept [list east $stub $cell]
        lappend taken [list $net $low $high]
    }
    dict set pins $net $kept
}

# Run the Miller array's pins into metal 4 in the gap beside the array, then
# east over the brown-out leaf's floor and the control leaf to the westmost lanes
foreach net {GATE VOUT} {
    foreach entry [dict get $pins $net] {
        lassign $entry side rect
        if {$side ne "miller"} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        lassign [lane $net] tx size
        set turn [expr {[width niprail_miller] + 1.4}]
        rect m3 $x1 $y1 $turn $y2
        vias m3 m4 [expr {$turn - 1.2}] [expr {$y1 + 0.3}] [expr {$turn - 0.2}] [expr {$y2 - 0.3}]
        rect m4 [expr {$turn - 1.4}] $y1 [expr {$tx + $size / 2.0}] $y2
        vias m2 m4 [expr {$tx - $size / 2.0}] [expr {$y1 + 0.3}] [expr {$tx + $size / 2.0}] [expr {$y2 - 0.3}]
    }
}

# Draw the straps over the channel, their fingers' ends level with the pass
# leaf's VCC and VOUT pins. The west finger ends on its lane and carries the
# regulator's pin, and the east finger's end runs on in metal 3 to the pass
# leaf.
foreach net {VCC_PASS VOUT_PASS} track {VCC VOUT} name {RVCC RVOUT} {
    foreach entry [dict get $pins $net] {
        if {[lindex $entry 2] eq "niprail_pass"} {
            lassign [lindex $entry 1] px1 py1 px2 py2
        }
    }
    lassign [lane $track] tx size
    set sx [expr {$tx - $finger / 2.0}]
    set sy [expr {$py1 - [dict get $strap l]}]
    box ${sx}um ${sy}um ${sx}um ${sy}um
    magic::gencell sky130::sky130_fd_pr__res_generic_m4 $name {*}$strap
    upsidedown

    # Pin end: the west finger onto its lane
    rect m4 $sx $py1 [expr {$sx + $finger}] $py2
    vias m2 m4 [expr {$tx - $size / 2.0}] [expr {$py1 + 0.3}] [expr {$tx + $size / 2.0}] [expr {$py2 - 0.3}]
    lappend column_reach($track) $py1 $py2
    box ${sx}um ${py1}um [expr {$sx + $finger}]um ${py2}um
    label $track c m4
    port make

    # Pass end: the east finger down to metal 3 and on to the pass leaf's pin
    set ex [expr {$sx + $finger + $finger_gap}]
    rect m4 $ex $py1 [expr {$ex + $finger}] $py2
    rect m3 $ex $py1 $px2 $py2
    vias m3 m4 [expr {$ex + 0.5}] [expr {$py1 + 0.5}] [expr {$ex + $finger - 0.5}] [expr {$py2 - 0.5}]
}

# Stubs: east pins in metal 3, west pins in metal 1 from a short metal-3 lead
foreach {net entries} $pins {
    if {![dict exists $lane_x $net]} {
        continue
    }
    lassign [lane $net] tx size
    set low [expr {$net in $external ? 0.0 : 1e9}]
    set high -1e9
    if {[info exists column_reach($net)]} {
        set low [expr {min($low, [tcl::mathfunc::min {*}$column_reach($net)])}]
        set high [expr {max($high, [tcl::mathfunc::max {*}$column_reach($net)])}]
    }
    foreach entry $entries {
        lassign $entry side rect
        if {$side eq "corner"} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        set left [expr {$tx - $size / 2.0}]
        set right [expr {$tx + $size / 2.0}]
        switch $side {
            east {
                set inset [expr {min(0.3, ($y2 - $y1 - 0.4) / 2.0)}]
                rect m3 $left $y1 $x2 $y2
                vias m2 m3 $left [um [expr {$y1 + $inset}]] $right [um [expr {$y2 - $inset}]]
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

    # Name the lane: a pin at the bottom edge, or a plain label for probes
    if {$net in $external} {
        box [expr {$tx - $size / 2.0}]um 0um [expr {$tx + $size / 2.0}]um 2um
        label $net c m2
        port make
    } elseif {$net ni {VCC VOUT}} {
        box [expr {$tx - $size / 2.0}]um [expr {$high - 1}]um [expr {$tx + $size / 2.0}]um ${high}um
        label $net c m2
    }
}

# Return the rectangle of a leaf's pin in the assembly's coordinates
proc pin_of {net cell} {
    foreach entry [dict get $::pins $net] {
        if {[lindex $entry 2] eq $cell} {
            return [lindex $entry 1]
        }
    }
    error "$cell has no pin on $net"
}

# Run the brown-out leaf's east pins in metal 4 over the control leaf: onto
# the control leaf's own pins where it has the net, else onto the net's lane
# or its metal-3 stub there, below the output strap. Each leaf pin lies level
# with its target.
foreach net {VSS VREF NB TAPA VCC EN_H TAPB} {
    lassign [pin_of $net $corner] x1 y1 x2 y2
    set low [expr {$y1 + 0.1}]
    set high [expr {$y2 - 0.1}]
    if {$net in {TAPA VCC EN_H TAPB}} {
        lassign [pin_of $net niprail_control] cx1 cy1 cx2 cy2
        if {$cy1 > $low || $cy2 < $high} {
            error "the brown-out pin $net at $y1 to $y2 um is not level with the control leaf's pin"
        }
        set target [expr {($cx1 + $cx2) / 2.0}]
        set bottom m3
    } else {
        set target [lindex [lane $net] 0]
        set bottom [expr {$net eq "VSS" ? "m2" : "m3"}]
    }
    rect m4 [expr {$x2 - 1.0}] [um $low] [um [expr {$target + 0.4}]] [um $high]
    via m3 m4 [expr {$x2 - 0.9}] [um [expr {$low + 0.1}]] [expr {$x2 - 0.1}] [um [expr {$high - 0.1}]]
    if {$bottom eq "m2"} {
        via m2 m3 [um [expr {$target - 0.3}]] [um [expr {$low + 0.1}]] [um [expr {$target + 0.3}]] [um [expr {$high - 0.1}]]
    }
    via m3 m4 [um [expr {$target - 0.3}]] [um [expr {$low + 0.1}]] [um [expr {$target + 0.3}]] [um [expr {$high - 0.1}]]
}

# Join the brown-out tails to the unit row across the gap: metal 4 up from
# each leaf pin, a metal-3 step to the unit row's pin where the two are not
# level, and metal 4 up to it. The step of the pin farther in the direction of
# the shift lies lower, so the two never cross.
set shifts {}
foreach net {BO_TAILA BO_TAILB} {
    lassign [pin_of $net niprail_units] ux1 uy1 ux2 uy2
    lassign [pin_of $net $corner] lx1 ly1 lx2 ly2
    dict set shifts $net [list [expr {($lx1 + $lx2) / 2.0}] [expr {($ux1 + $ux2) / 2.0}] $ly2 $uy1]
}
set order [lsort -real -index 0 -decreasing [lmap {net spot} $shifts {list [expr {[lindex $spot 0] * ([lindex $spot 1] >= [lindex $spot 0] ? 1 : -1)}] $net}]]
foreach item $order step {0.5 1.5} {
    lassign [dict get $shifts [lindex $item 1]] from to low high
    if {abs($to - $from) < 0.005} {
        rect m4 [um [expr {$from - 0.3}]] [um $low] [um [expr {$from + 0.3}]] [um $high]
        continue
    }
    set y [expr {$low + $step}]
    rect m4 [um [expr {$from - 0.3}]] [um $low] [um [expr {$from + 0.3}]] [um [expr {$y + 0.3}]]
    rect m4 [um [expr {$to - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {$to + 0.3}]] [um $high]
    rect m3 [um [expr {min($from, $to) - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {max($from, $to) + 0.3}]] [um [expr {$y + 0.3}]]
    foreach x [list $from $to] {
        via m3 m4 [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    }
}

# Label the brown-out flags as pins on the leaf's own shapes at the bottom edge
foreach net {BO_A BO_B} {
    lassign [pin_of $net $corner] x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c m2
    port make
}

# Probed nets that no lane carries
lassign [lindex [dict get $pins CLAMP] 0 1] x1 y1 x2 y2
box ${x1}um ${y1}um ${x2}um ${y2}um
label CLAMP c m3

# Write only the cells made here. Written again from this session, a leaf's
# generated devices would lose their 5 nm detail.
writeall force niprail_open {*}[lsearch -all -inline [cellname list allcells] sky130_fd_pr__res_generic_m4_*]
quit -noprompt
