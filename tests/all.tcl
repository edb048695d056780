# Test runner
package require Tcl 8.6

set dir [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $dir *.test]]
set passed 0
set failed 0
set broken {}

# Run each test file in its own tclsh and count its cases
foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout
    set counts {}
    set channel [open |[list [info nameofexecutable] $file -verbose bpe 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $line -> pass fail]} {
            set counts [list $pass $fail]
        }
    }
    if {[catch {close $channel} message]} {
        puts "$name: exited with an error: $message"
        lappend broken $name
    } elseif {$counts eq ""} {
        puts "$name: no tcltest summary"
        lappend broken $name
    }
    if {$counts ne ""} {
        incr passed [lindex $counts 0]
        incr failed [lindex $counts 1]
    }
}

if {[llength $files] == 0} {
    puts "no test files in $dir"
    lappend broken none
}
if {[llength $broken]} {
    puts "files that did not finish: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {($failed || [llength $broken]) ? 1 : 0}]
