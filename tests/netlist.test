# Leaf schematics and their netlists
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem netlist.tcl]
set build [file join $root build netlist]
file mkdir $build

proc case {name {extension spice}} {
    file join $::root tests cases netlist_$name.$extension
}

# Netlisting
test netlist-1 {a schematic with a missing symbol fails} -body {
    schematic::netlist [case missing_symbol sch] [file join $build cases netlist_missing_symbol.spice]
} -returnCodes error -match glob -result {*a symbol is missing*}

test netlist-2 {a missing schematic fails} -body {
    schematic::netlist [case absent sch] [file join $build cases netlist_absent.spice]
} -returnCodes error -match glob -result {schematic not found: *}

# Netlist every leaf schematic
set schematics [lsort [glob -nocomplain -directory [file join $root xschem] niprail_*.sch]]
foreach schematic $schematics {
    set cell [file rootname [file tail $schematic]]
    test leaf-$cell "$cell netlists with its ports and devices" -body {
        set cell [file rootname [file tail $schematic]]
        set channel [open [schematic::netlist $schematic [file join $build $cell.spice]]]
        set text [read $channel]
        close $channel
        list [regexp -line -nocase "^\\.subckt\\s+${cell}(\\s+\\S+){2,}" $text] [regexp -line -nocase {^x\S+\s} $text]
    } -result {1 1}
}

# Run each generator again and check that its schematic is up to date
foreach script [lsort [glob -directory [file join $root xschem] niprail_*.tcl]] {
    set cell [file rootname [file tail $script]]
    test generated-$cell "$cell.sch is what $cell.tcl writes" -body {
        set fresh [file join $build generated $cell.sch]
        file mkdir [file dirname $fresh]
        exec [info nameofexecutable] $script $fresh
        set channel [open $fresh]
        set ours [read $channel]
        close $channel
        set channel [open [file join $root xschem $cell.sch]]
        set theirs [read $channel]
        close $channel
        string equal $ours $theirs
    } -result 1
}

cleanupTests
