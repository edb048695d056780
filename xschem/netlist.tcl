# Leaf netlisting
package require Tcl 8.6

namespace eval schematic {
    variable here [file dirname [file normalize [info script]]]
}

# Netlist one schematic with xschem and check what it wrote
proc schematic::netlist {schematic output} {
    variable here
    set schematic [file normalize $schematic]
    set output [file normalize $output]
    set folder [file dirname $output]
    set cell [file rootname [file tail $schematic]]
    if {![file isfile $schematic]} {
        error "schematic not found: $schematic"
    }
    puts "netlist: $cell -> $output"
    flush stdout

    # Give xschem a HOME of its own with .xschem in it. Where HOME has no
    # .xschem, some runs exit 1 with no netlist, and every run writes its
    # recent-file list there.
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    file delete $output

    # Keep undo in memory, so that runs started together share no files, and
    # write the top as a real .subckt, so that unit benches can include it
    set command [list env HOME=$home xschem -n -s -q -x \
        --rcfile [file join $here xschemrc] \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $folder -N [file tail $output] $schematic]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "xschem failed on $schematic: $message"
    }
    if {![file isfile $output]} {
        error "xschem wrote no netlist for $schematic"
    }

    # Reject a netlist with a symbol that xschem could not find
    set in [open $output]
    set text [read $in]
    close $in
    if {[regexp -line {^\*.*IS MISSING.*$} $text missing]} {
        error "$output: a symbol is missing: [string trim $missing {* }]"
    }
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\M" $text]} {
        error "$output: no .subckt line for $cell"
    }
    return $output
}

# Take schematic and netlist pairs, or every leaf schematic of the project
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh xschem/netlist.tcl ?SCHEMATIC NETLIST ...?"
        exit 2
    }
    set pairs $argv
    if {![llength $pairs]} {
        set root [file dirname $schematic::here]
        foreach path [lsort [glob -directory $schematic::here niprail_*.sch]] {
            lappend pairs $path [file join $root build netlist [file rootname [file tail $path]].spice]
        }
    }
    foreach {path output} $pairs {
        if {[catch {schematic::netlist $path $output} message]} {
            puts stderr "netlist: $message"
            exit 1
        }
    }
}
