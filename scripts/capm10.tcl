# MIM rule capm.10 check
package require Tcl 8.6

proc fail {message} {
    puts stderr "capm10: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/capm10.tcl GDS CELL WORK_FOLDER"
}
lassign $argv gds cell work
set gds [file normalize $gds]
set work [file normalize $work]
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A.lydrc]

# Check the inputs
if {![file isfile $gds] || [file size $gds] == 0} {
    fail "no GDS at $gds"
}
if {![file isfile $deck]} {
    fail "no KLayout deck at $deck"
}
if {[auto_execok klayout] eq ""} {
    fail "klayout is not on PATH"
}

# Read the deck's script text out of its XML wrapper
set text [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} [slurp $deck]]
set lines [split $text \n]

# Collect the rule's lines
set rules [lsearch -all -inline -regexp $lines {^\s*[^#\s].*\.output\(\s*"capm\.10"}]
if {![llength $rules]} {
    fail "no capm.10 line in $deck"
}
puts "capm10: [llength $rules] capm.10 lines from $deck"

# Return the names that a line of the deck reads, leaving out strings, methods and calls
proc names {line} {
    regsub -all {"[^"]*"} $line {""} line
    set found {}
    foreach {- name} [regexp -all -inline {(?:^|[^.\w$])([A-Za-z_]\w*)\M(?!\s*\()} $line] {
        if {$name ni $found} {
            lappend found $name
        }
    }
    return $found
}

# Find every layer and wildcard the rule reads, in the deck's order
proc define {name lines} {
    set matches [lsearch -all -regexp $lines "^${name}\\s*=\[^=\]"]
    if {[llength $matches] != 1} {
        fail "expected one definition of $name in the deck, found [llength $matches]"
    }
    return [lindex $matches 0]
}

set wanted {}
foreach line $rules {
    lappend wanted {*}[names $line]
}
set definitions {}
while {[llength $wanted]} {
    set wanted [lassign $wanted name]
    if {[dict exists $definitions $name]} {
        continue
    }
    set index [define $name $lines]
    set line [string trim [lindex $lines $index]]
    dict set definitions $name [list $index $line]
    regsub {^\w+\s*=\s*} $line {} value
    lappend wanted {*}[names $value]
}
set order [lsort -integer -index 0 [dict values $definitions]]

# Write the rule script, flat and on one thread
file mkdir $work
set script [file join $work capm10.drc]
set report [file join $work capm10.lyrdb]
file delete -force $report
set channel [open $script w]
puts $channel "source(\$input, \$cell)"
puts $channel "report(\"capm.10\", \$report)"
puts $channel "threads(1)"
foreach entry $order {
    puts $channel [lindex $entry 1]
}
puts $channel [join $rules \n]
close $channel

# Run KLayout in batch
puts "capm10: klayout on $cell in $gds"
set log [file join $work capm10.log]
if {[catch {exec klayout -b -r $script -rd input=$gds -rd cell=$cell -rd report=$report >$log 2>@1} message]} {
    puts stderr [join [lrange [split [string trim [slurp $log]] \n] end-9 end] \n]
    fail "klayout failed: [lindex [split $message \n] 0]"
}
if {[regexp -line {^.*(ERROR|Error).*$} [slurp $log] line]} {
    fail "klayout reported: $line"
}

# Count the rule's edges in the report
if {![file isfile $report]} {
    fail "klayout wrote no report at $report"
}
set database [slurp $report]
if {![regexp {<report-database>.*</report-database>} $database]} {
    fail "$report is not a complete report database"
}
if {![regexp {<categories>.*<name>capm\.10</name>.*</categories>} $database]} {
    fail "$report has no capm.10 category"
}
set edges 0
foreach item [regexp -all -inline {<item>.*?</item>} $database] {
    if {![regexp {<category>'?capm\.10'?</category>} $item]} {
        fail "unexpected item in $report: [string range $item 0 200]"
    }
    if {![regexp {<value>edge: } $item]} {
        fail "capm.10 item without an edge in $report"
    }
    if {![regexp {<multiplicity>(\d+)</multiplicity>} $item -> count]} {
        set count 1
    }
    incr edges $count
}
puts "capm10: $edges edges of capm.10 in $cell"
exit [expr {$edges > 0}]
