# Unit bench over process, temperature and supply
package require Tcl 8.6

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh bench/unit/sweep.tcl DECK PROCESS:TEMP:VDD\[:SEED\] ..."
    exit 2
}
set deck [file normalize [lindex $argv 0]]
set points [lrange $argv 1 end]
if {![file readable $deck]} {
    puts stderr "sweep: $deck cannot be read"
    exit 1
}
set channel [open $deck r]
set text [read $channel]
close $channel
set folder [file join [pwd] build unit [file rootname [file tail $deck]]]
file mkdir $folder

# Run each point in a copy of the deck beside the original
set failed 0
foreach point $points {
    set fields [split $point :]
    lassign $fields process temperature vdd seed
    if {[llength $fields] ni {3 4} || ([llength $fields] == 4 && ![string is digit -strict $seed])} {
        puts stderr "sweep: '$point' is not PROCESS:TEMP:VDD or PROCESS:TEMP:VDD:SEED"
        exit 2
    }
    set body [regsub -line {^(\.lib\s+\S+sky130\.lib\.spice)\s+\S+$} $text "\\1 $process"]
    set body [regsub -line {^\.param vdd=\S+$} $body ".param vdd=$vdd"]
    set body [regsub -line {^\.temp\s+\S+$} $body ""]
    set body [regsub -line {^(\.lib .*)$} $body "\\1\n.temp $temperature"]

    # Seed the mismatch draw of a _mm process, one sample a seed
    if {$seed ne ""} {
        set body [regsub -line {^\.options seed=\S+$} $body ""]
        set body [regsub -line {^(\.lib .*)$} $body "\\1\n.options seed=$seed"]
    }
    set copy [file join [file dirname $deck] .sweep_[pid].sp]
    set out [open $copy w]
    puts $out $body
    close $out
    set log [file join $folder [join $fields _].log]
    set status [catch {exec ngspice -b $copy > $log 2>@1}]
    file delete $copy
    set channel [open $log r]
    set result [read $channel]
    close $channel
    set figures {}
    foreach line [split $result \n] {
        if {[regexp {^\s*([a-z_]+_(?:v|ua|na|us|ns|ohm|ok|low))\s*=\s*(\S+)\s*$} $line -> name value]} {
            lappend figures "$name=$value"
        }
    }
    if {$status || [regexp -line {^\s*(Error|ERROR)\b} $result] || ![llength $figures]} {
        puts "sweep $point: failed, see $log"
        incr failed
        continue
    }
    puts "sweep $point: [join $figures { }]"
}
exit [expr {$failed ? 1 : 0}]
