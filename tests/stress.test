# Device voltage check
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests stress]
file delete -force $work
file mkdir $work

# Run the check and return its exit code, its figures and its worst-device lines
proc check {deck waveforms} {
    set command [list [info nameofexecutable] [file join $::root scripts stress.tcl] $deck $waveforms]
    set code [catch {exec {*}$command 2>@1} output]
    puts $output
    set figures {}
    set worst {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {[regexp {^stress: worst (.*) V on (\S+) } $line -> what device]} {
            lappend worst "$what $device"
        }
    }
    list [expr {$code ? 1 : 0}] $figures $worst
}

# Write an ASCII raw file again as ngspice's binary one, less some bytes
proc binary_copy {source target {cut 0}} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set split [string first "Values:\n" $text]
    regexp {No. Variables: (\d+)} $text -> count
    set values [regexp -all -inline {\S+} [string range $text [expr {$split + 8}] end]]
    set data {}
    for {set start 0} {$start < [llength $values]} {incr start [expr {$count + 1}]} {
        append data [binary format q* [lrange $values [expr {$start + 1}] [expr {$start + $count}]]]
    }
    set channel [open $target wb]
    puts -nonewline $channel "[string range $text 0 [expr {$split - 1}]]Binary:\n"
    puts -nonewline $channel [string range $data 0 end-$cut]
    close $channel
    return $target
}

set deck [file join $cases stress_deck.sp]
set waves [file join $cases stress_waves.txt]

test stress-known {the worst gate oxide is a negative VGS and the worst channel a positive VDS} -body {
    check $deck $waves
} -result {0 {gate_oxide_v 3.5 drain_source_v 2.75} {{gate to source 3.5 xdut.xcore.xmp} {drain to source 2.75 xdut.xcore.xmn} {gate to bulk 3.5 xdut.xcore.xmp}}}

test stress-binary {binary waveforms give the same answer} -body {
    check $deck [binary_copy $waves [file join $work waves.bin]]
} -result {0 {gate_oxide_v 3.5 drain_source_v 2.75} {{gate to source 3.5 xdut.xcore.xmp} {drain to source 2.75 xdut.xcore.xmn} {gate to bulk 3.5 xdut.xcore.xmp}}}

test stress-no-deck {a missing netlist fails} -body {
    lrange [check [file join $work absent.sp] $waves] 0 1
} -result {1 {}}

test stress-no-waveforms {a missing waveform file fails} -body {
    lrange [check $deck [file join $work absent.txt]] 0 1
} -result {1 {}}

test stress-garbled-value {a value that is no number fails} -body {
    lrange [check $deck [file join $cases stress_waves_garbled.txt]] 0 1
} -result {1 {}}

test stress-cut-binary {binary waveforms cut short fail} -body {
    lrange [check $deck [binary_copy $waves [file join $work cut.bin] 8]] 0 1
} -result {1 {}}

test stress-missing-vector {a device net without a vector fails} -body {
    lrange [check $deck [file join $cases stress_waves_missing.txt]] 0 1
} -result {1 {}}

test stress-no-device {a regulator without g5v0d10v5 devices fails} -body {
    lrange [check [file join $cases stress_deck_empty.sp] $waves] 0 1
} -result {1 {}}

test stress-garbled-deck {an instance with a port left out fails} -body {
    lrange [check [file join $cases stress_deck_garbled.sp] $waves] 0 1
} -result {1 {}}

cleanupTests
