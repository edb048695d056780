# Symbol of the delivered cell
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem netlist.tcl]
source [file join $root xschem symbol.tcl]
set spice [file join $root spice niprail.spice]

# Make a scratch folder of its own
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
puts "symbol: scratch folder $scratch"

# Write the symbol from the SPICE level, as make symbol does
proc generate {name {source ""}} {
    if {$source eq ""} {
        set source $::spice
    }
    set symbol [file join $::scratch $name niprail.sym]
    exec [info nameofexecutable] [file join $::root xschem symbol.tcl] $source $symbol 2>@1
    return $symbol
}

proc lines {path} {
    set channel [open $path]
    set text [read -nonewline $channel]
    close $channel
    split $text \n
}

# Copy a symbol, each line through a command that may drop or change it
proc edit {symbol name command} {
    set copy [file join $::scratch $name niprail.sym]
    file mkdir [file dirname $copy]
    set kept {}
    foreach line [lines $symbol] {
        set line [{*}$command $line]
        if {$line ne ""} {
            lappend kept $line
        }
    }
    set channel [open $copy w]
    puts $channel [join $kept \n]
    close $channel
    return $copy
}

# Read each pin box of a symbol: name, direction and centre
proc pins {symbol} {
    set pins {}
    foreach line [lines $symbol] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 attributes]} {
            regexp {name=(\S+)} $attributes -> name
            regexp {dir=(\S+)} $attributes -> dir
            lappend pins [list $name $dir [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    return $pins
}

# Drop the pin box of one pin
proc drop {pin line} {
    expr {[string match "B 5 *name=$pin *" $line] ? "" : $line}
}

# Place a symbol with a port on each of its pins, netlist it, and return
# the nets of its instance line
proc place {symbol name} {
    set records [list {v {xschem version=3.4.7 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}]
    lappend records "C {$symbol} 0 0 0 0 {name=x1}"
    set number 0
    foreach pin [pins $symbol] {
        lassign $pin net dir x y
        incr number
        lappend records "C {devices/iopin.sym} $x $y 0 0 {name=p$number lab=$net}"
    }
    set schematic [file join $::scratch $name.sch]
    set channel [open $schematic w]
    puts $channel [join $records \n]
    close $channel

    set netlist [schematic::netlist $schematic [file join $::scratch $name.spice]]
    set found [lsearch -all -inline -regexp [lines $netlist] {^x1\s}]
    if {[llength $found] != 1} {
        error "$netlist: [llength $found] instance lines for x1"
    }
    lrange [lindex $found 0] 1 end-1
}

# Check that the instance line follows the .subckt line
proc check {symbol name} {
    set nets [place $symbol $name]
    set ports [symbol::ports $::spice niprail]
    if {$nets ne $ports} {
        error "x1 connects {$nets}, but the .subckt line has {$ports}"
    }
    return $nets
}

# Read the direction of each pin from the README's Pins table
proc readme_directions {} {
    set directions {}
    set inside 0
    foreach line [lines [file join $::root README.md]] {
        if {[regexp {^## } $line]} {
            set inside [expr {$line eq "## Pins"}]
        } elseif {$inside && [regexp {^\| ([A-Z_, ]+) \| (\w+) \|} $line -> names direction]} {
            foreach name [split [string map {" " ""} $names] ,] {
                dict set directions $name $direction
            }
        }
    }
    if {![dict size $directions]} {
        error "README.md: no rows in the Pins table"
    }
    return $directions
}

set symbol [generate niprail]

# Placing the symbol
test symbol-1 {the instance line follows the .subckt line} -body {
    check $symbol placed
} -result {VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B BO_A BO_B}

test symbol-2 {a symbol with a missing pin fails} -body {
    check [edit $symbol missing {drop BO_B}] missing
} -returnCodes error -match glob -result {x1 connects {VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B BO_A}, but*}

test symbol-3 {a symbol with two pins swapped fails} -body {
    check [edit $symbol swapped {string map {name=VCC name=VSS name=VSS name=VCC}}] swapped
} -returnCodes error -match glob -result {x1 connects {VSS VCC *}, but*}

# Sides and directions
test symbol-4 {each pin sits on its side with the README's direction} -body {
    set expected {input {left in} output {right out} supply {top inout} ground {bottom inout}}
    set directions [readme_directions]
    set wrong {}
    foreach pin [pins $symbol] {
        lassign $pin name dir x y
        if {abs($x) > abs($y)} {
            set side [expr {$x < 0 ? "left" : "right"}]
        } else {
            set side [expr {$y < 0 ? "top" : "bottom"}]
        }
        if {![dict exists $directions $name]} {
            lappend wrong "$name is not in the README"
        } elseif {[list $side $dir] ne [dict get $expected [dict get $directions $name]]} {
            lappend wrong "$name is $side $dir"
        }
    }
    list [llength [pins $symbol]] $wrong
} -result {12 {}}

# The generator
test symbol-5 {a .subckt pin with no direction stops the generator} -body {
    generate extra [file join $root tests cases symbol_extra_pin.spice]
} -returnCodes error -match glob -result {*pin VBIAS of the .subckt line has no direction*}

test symbol-6 {a file without the .subckt line stops the generator} -body {
    generate absent [file join $root tests cases netlist_missing_symbol.sch]
} -returnCodes error -match glob -result {*no .subckt line for niprail*}

file delete -force $scratch
cleanupTests
