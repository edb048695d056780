# Schematic writer
package require Tcl 8.6

namespace eval sheet {
    variable records {}
    variable labels 0
    variable pins 0
    variable version {xschem version=3.4.7 file_version=1.2}
}

# Start an empty sheet
proc sheet::clear {} {
    variable records {}
    variable labels 0
    variable pins 0
}

proc sheet::wire {x1 y1 x2 y2} {
    variable records
    lappend records "N $x1 $y1 $x2 $y2 {}"
}

# Draw a wire along a list of points
proc sheet::path {args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        wire $x1 $y1 $x2 $y2
    }
}

# Name a net at a point; flip 1 puts the text on the right
proc sheet::label {x y net {flip 0}} {
    variable records
    variable labels
    incr labels
    lappend records "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$labels sig_type=std_logic lab=$net}"
}

# Name a net at the end of a short stub, so the text clears the pin
proc sheet::stub {x y dx dy net} {
    wire $x $y [expr {$x + $dx}] [expr {$y + $dy}]
    label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx > 0}]
}

# Place a port; number gives its position on the .subckt line
proc sheet::port {kind x y net number} {
    variable records
    variable pins
    incr pins
    lappend records "C {devices/$kind.sym} $x $y 0 0 {name=p$pins lab=$net sim_pinnumber=$number}"
}

proc sheet::text {x y text {size 0.3}} {
    variable records
    lappend records "T {$text} $x $y 0 0 $size $size {}"
}

# Place a kit resistor unit of res_high_po_1p41
proc sheet::resistor {name x y rotation length} {
    variable records
    lappend records "C {sky130_fd_pr/res_high_po_1p41.sym} $x $y $rotation 0 {name=$name\nL=$length\nmodel=res_high_po_1p41\nspiceprefix=X\nmult=1}"
}

# Place a kit MIM unit of cap_mim_m3_1
proc sheet::capacitor {name x y width length} {
    variable records
    lappend records "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$width L=$length MF=1 spiceprefix=X}"
}

# Place a kit MOS; its junction areas follow W and nf as in the kit's template
proc sheet::mos {model name x y flip width length fingers} {
    variable records
    set areas [join {
        {ad="'int((nf+1)/2) * W/nf * 0.29'"}
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
        {as="'int((nf+2)/2) * W/nf * 0.29'"}
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
        {nrd="'0.29 / W'" nrs="'0.29 / W'"}
        {sa=0 sb=0 sd=0}
    } \n]
    lappend records "C {sky130_fd_pr/$model.sym} $x $y 0 $flip {name=$name\nW=$width\nL=$length\nnf=$fingers\nmult=1\n$areas\nmodel=$model\nspiceprefix=X\n}"
}

# Place a g5v0d10v5 MOS at a point with a named stub on every pin
proc sheet::fet {type name x y width length drain gate source body {fingers 1}} {
    if {$type eq "p"} {
        mos pfet_g5v0d10v5 $name $x $y 0 $width $length $fingers
        lassign [list $source $drain] top bottom
    } else {
        mos nfet_g5v0d10v5 $name $x $y 0 $width $length $fingers
        lassign [list $drain $source] top bottom
    }
    stub [expr {$x + 20}] [expr {$y - 30}] 0 -20 $top
    stub [expr {$x + 20}] [expr {$y + 30}] 0 20 $bottom
    stub [expr {$x - 20}] $y -20 0 $gate
    stub [expr {$x + 20}] $y 20 0 $body
}

# Place a block of notes, one line under the other
proc sheet::notes {x y lines} {
    foreach line $lines {
        text $x $y $line 0.25
        incr y 25
    }
}

# Write the sheet, with a note in its first lines that it is generated
proc sheet::write {path note} {
    variable records
    variable version
    set out [open $path w]
    puts $out "v {$version"
    foreach line [split $note \n] {
        puts $out "* $line"
    }
    puts $out "}"
    puts $out "G {}\nK {}\nV {}\nS {}\nE {}"
    puts $out [join $records \n]
    close $out
    return $path
}
