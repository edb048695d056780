# Leaf schematics, netlists and their comparison
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem compare.tcl]
source [file join $root xschem netlist.tcl]
set build [file join $root build netlist]
file mkdir $build

proc case {name {extension spice}} {
    file join $::root tests cases netlist_$name.$extension
}

# Compare a case with the reference and return its errors, sorted
proc differences {name} {
    set result [compare::circuits [compare::read [case $name]] [compare::read [case reference]]]
    lsort [dict get $result errors]
}

proc device {params} {
    dict create name XM1 nets {D G S B} model sky130_fd_pr__nfet_g5v0d10v5 params $params
}

set areas {
    ad {'int((nf+1)/2) * W/nf * 0.29'} as {'int((nf+2)/2) * W/nf * 0.29'}
    pd {'2*int((nf+1)/2) * (W/nf + 0.29)'} ps {'2*int((nf+2)/2) * (W/nf + 0.29)'}
}

# Numbers and expressions
test number-1 {plain, decimal and exponent forms are one number} -body {
    list [compare::number 80] [compare::number 80.0] [compare::number 8e1]
} -result {80.0 80.0 80.0}

test number-2 {scale suffixes} -body {
    list [compare::number 0.5u] [compare::number 1meg] [compare::number 2k]
} -result {5e-7 1000000.0 2000.0}

test number-3 {a name is not a number} -body {
    compare::number W
} -result {}

test value-1 {junction areas of eight fingers from the kit's expressions} -body {
    set unit [device [dict merge {w 80 nf 8} $areas]]
    lmap key {ad as pd ps} {format %.6g [compare::value $unit $key]}
} -result {11.6 14.5 82.32 102.9}

test value-2 {nf defaults to one} -body {
    format %.6g [compare::value [device [dict merge {w 10} $areas]] ad]
} -result 2.9

test value-3 {an expression that refers to itself} -body {
    compare::value [device {w 'w*2'}] w
} -returnCodes error -result {XM1: parameter w refers to itself}

test value-4 {an unknown parameter} -body {
    compare::value [device {ad 'W*0.29'}] ad
} -returnCodes error -result {XM1: no parameter w}

# Comparison against a hand-written reference
test compare-1 {equal up to order, instance names, case and number format} -body {
    differences same
} -result {}

test compare-2 {a swapped pair of nets} -body {
    differences swapped
} -result {{XM1 differs: nets D1 INP TAIL VSS in the netlist, D1 INN TAIL VSS in the reference} {XM2 differs: nets OUT INN TAIL VSS in the netlist, OUT INP TAIL VSS in the reference}}

test compare-3 {a width changed by a factor of two} -body {
    differences wide
} -result {{XM5 differs: w 320 in the netlist, 160 in the reference}}

test compare-4 {a missing device} -body {
    differences missing
} -result {{missing from the netlist: XM4 sky130_fd_pr__pfet_g5v0d10v5 OUT D1 VCC VCC w=10 l=2 nf=1}}

test compare-5 {ports in another order} -body {
    lindex [differences ports] end
} -result {ports (VCC VSS INN INP OUT NB) in the netlist, (VCC VSS INP INN OUT NB) in the reference}

test compare-6 {a multiplier on a kit device} -body {
    differences multiplier
} -result {{XM3 in the netlist: m=2; repeat the instance instead} {XM3 in the netlist: mult=2; repeat the instance instead}}

test compare-7 {a MOS with no junction areas} -body {
    differences no_areas
} -result {{XM1 in the netlist: no junction area ad} {XM1 in the netlist: no junction area as} {XM1 in the netlist: no junction area pd} {XM1 in the netlist: no junction area ps}}

test compare-8 {junction areas that differ only by rounding raise no note} -body {
    dict get [compare::circuits [compare::read [case same]] [compare::read [case reference]]] notes
} -result {}

# Files that cannot be compared
test read-1 {missing file} -body {
    compare::read [case absent]
} -returnCodes error -match glob -result {netlist not found: *netlist_absent.spice}

test read-2 {unbalanced quote} -body {
    compare::read [case garbled]
} -returnCodes error -match glob -result {*netlist_garbled.spice line 5: unbalanced quotes or braces}

test read-3 {no .ends} -body {
    compare::read [case truncated]
} -returnCodes error -match glob -result {*netlist_truncated.spice: .subckt ota has no .ends}

test read-4 {text that is no netlist} -body {
    compare::read [case text]
} -returnCodes error -match glob -result {*netlist_text.spice line 1: device outside the .subckt: This}

test read-5 {xschem's commented top cell and its continued port list} -body {
    dict get [compare::read [case same]] ports
} -result {VCC VSS INP INN OUT NB}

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
        set circuit [compare::read [schematic::netlist $schematic [file join $build $cell.spice]]]
        expr {[llength [dict get $circuit ports]] > 1 && [llength [dict get $circuit devices]] > 0}
    } -result 1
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

# Load every leaf netlist in ngspice with the kit's models, and read back
# the junction areas that ngspice made of the symbols' expressions
test ngspice-1 {every leaf netlist loads in ngspice, with the areas the compare reads} -body {
    set folder [file join $build load]
    file mkdir $folder
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set deck [list "* leaf netlists with the kit's models" \
        ".lib $kit/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    set probes {}
    set expected {}
    set units 0
    set cells {}
    set missing {}
    foreach schematic $schematics {
        set cell [file rootname [file tail $schematic]]
        set netlist [file join $build $cell.spice]
        if {![file isfile $netlist]} {
            lappend missing $cell
            continue
        }
        lappend cells $cell

        # Restore the commented .subckt so that ngspice reads the cell
        set channel [open $netlist]
        set text [compare::plain [read $channel]]
        close $channel
        set channel [open [file join $folder $cell.spice] w]
        puts $channel $text
        close $channel
        lappend deck ".include [file join $folder $cell.spice]"

        # Tie each port to ground through 1 Mohm
        set circuit [compare::read $netlist]
        set nets [lmap port [dict get $circuit ports] {string tolower ${cell}_$port}]
        lappend deck "x$cell [join $nets] $cell"
        foreach net $nets {
            lappend deck "r$net $net 0 1meg"
        }
        foreach unit [dict get $circuit devices] {
            set model [string tolower [dict get $unit model]]
            if {[regexp {cap_mim} $model]} {
                lappend probes "echo mim $cell \$&@c.x$cell.[string tolower [dict get $unit name]].c1\[capacitance\]"
                incr units
            }
            if {![regexp {fet} $model]} continue
            set instance "m.x$cell.[string tolower [dict get $unit name]].m$model"
            foreach key {ad as pd ps} {
                lappend probes "echo area $cell [dict get $unit name] $key \$&@$instance\[$key\]"
                lappend expected "$cell [dict get $unit name] $key [format %.6g [compare::value $unit $key]]"
            }
        }
    }
    lappend deck .control op {*}$probes .endc .end
    set channel [open [file join $folder load.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    puts "ngspice: loading [join $cells {, }]"
    flush stdout
    set here [pwd]
    cd $folder
    set code [catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b load.sp 2>@1} log]
    cd $here
    set channel [open [file join $folder load.log] w]
    puts $channel $log
    close $channel

    # Collect the errors and the areas, in um and um2
    set found {}
    set errors [regexp -all -inline -line -nocase {^.*(?:error|fatal|aborted|undefined|unknown|could not|too few|too many).*$} $log]
    foreach {- cell name key value} [regexp -all -inline -line {^area (\S+) (\S+) (\S+) (\S+)$} $log] {
        set scale [expr {$key in {ad as} ? 1e12 : 1e6}]
        lappend found "$cell $name $key [format %.6g [expr {$value * $scale}]]"
    }

    # Sum the MIM units of each cell, which ngspice sizes from W and L alone
    set totals {}
    set positive 0
    foreach {- cell value} [regexp -all -inline -line {^mim (\S+) (\S+)$} $log] {
        if {![dict exists $totals $cell]} {
            dict set totals $cell 0.0
        }
        dict set totals $cell [expr {[dict get $totals $cell] + $value}]
        incr positive [expr {$value > 0}]
    }
    dict for {cell total} $totals {
        puts "ngspice: $cell MIM [format %.4g [expr {$total * 1e12}]] pF"
    }
    list code $code errors $errors missing $missing cells [llength $cells] \
        same [expr {$found eq $expected}] areas [llength $found] mim [expr {$positive == $units}]
} -match glob -result {code 0 errors {} missing {} cells [1-9]* same 1 areas [1-9]* mim 1}

cleanupTests
