# ngspice batch runs
package require Tcl 8.6
package provide gmidspice 1.0

namespace eval spice {
    variable jobs 2
    variable queue {}
    variable running 0
    variable failures {}
}

# Return the model library line for a process corner
proc spice::library {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "model library not found: $path"
    }
    return ".lib $path $corner"
}

# Return the junction geometry of a MOS, in um and um^2
proc spice::junctions {width fingers} {
    set area [format %.4g [expr {$width * 0.29}]]
    set perimeter [format %.4g [expr {2.0 * ($width + $fingers * 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Return the control block that runs one DC sweep and writes vectors
proc spice::control {sweep files} {
    set lines [list .control "set num_threads=1" $sweep "set wr_singlescale" "set wr_vecnames"]
    dict for {file vectors} $files {
        lappend lines "wrdata $file [join $vectors]"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Prepare a run folder
proc spice::folder {dir} {
    file mkdir $dir
    set out [open [file join $dir .spiceinit] w]
    puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $out
}

# Write a deck and remove its old results
proc spice::deck {dir name text} {
    foreach old [glob -nocomplain -directory $dir $name.log ${name}_*.dat] {
        file delete $old
    }
    set out [open [file join $dir $name.sp] w]
    puts $out $text
    close $out
}

# Run decks in a folder, at most two at a time
proc spice::run {dir names} {
    variable jobs
    variable queue $names
    variable running 0
    variable failures {}
    variable done 0
    variable total [llength $names]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set here [pwd]
    cd $dir
    try {
        while {[llength $queue] || $running} {
            while {$running < $jobs && [llength $queue]} {
                set queue [lassign $queue name]
                start $name
            }
            vwait [namespace current]::running
        }
    } finally {
        cd $here
    }
    if {[llength $failures]} {
        error "ngspice failed in $dir: [join $failures {, }]"
    }
}

# Start one ngspice job
proc spice::start {name} {
    variable running
    set channel [open |[list ngspice -b -o $name.log $name.sp 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::finish $channel $name [clock milliseconds]]
    incr running
}

# Collect a finished job and check its log
proc spice::finish {channel name started} {
    variable running
    variable failures
    variable done
    variable total
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "exit: $message"
    } elseif {![file readable $name.log]} {
        set status "no log"
    } else {
        set in [open $name.log]
        set log [read $in]
        close $in
        if {[regexp -nocase -line {^.*(\merror\M|could not find|singular matrix).*$} $log line]} {
            set status "log: [string trim $line]"
        }
    }
    incr done
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "  \[$done/$total\] $name $status ($seconds s)"
    if {$status ne "ok"} {
        lappend failures $name
    }
    incr running -1
}

# Read a wrdata file into a list of vectors, the sweep first
proc spice::read_vectors {path count last} {
    if {![file readable $path]} {
        error "missing result file $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    set rows [lrange $lines 1 end]
    if {[llength $rows] == 0} {
        error "$path has no data rows"
    }
    set number 1
    foreach row $rows {
        incr number
        if {[llength $row] != $count + 1} {
            error "$path line $number: expected [expr {$count + 1}] fields, found [llength $row]"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path line $number: bad number '$value'"
            }
        }
    }
    if {abs([lindex $rows end 0] - $last) > 1e-6} {
        error "$path: sweep ends at [lindex $rows end 0], not $last"
    }
    set vectors {}
    for {set index 0} {$index <= $count} {incr index} {
        set vector {}
        foreach row $rows {
            lappend vector [lindex $row $index]
        }
        lappend vectors $vector
    }
    return $vectors
}
