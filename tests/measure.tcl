# Bench measures on known signals

namespace eval measure {}

# Keep a bench's analyses, measures and control block, without its circuit
proc measure::cards {bench} {
    if {![file readable $bench]} {
        error "bench $bench cannot be read"
    }
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    set kept {}
    set control 0
    foreach line [split $text \n] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".control"} {
            set control 1
        }
        if {$control || $word in {.meas .measure .tran .dc .ac .op}} {
            lappend kept $line
        }
        if {$word eq ".endc"} {
            set control 0
        }
    }
    if {![llength $kept]} {
        error "bench $bench has no analysis or measure"
    }
    return [join $kept \n]
}

# Run a stimulus deck under a bench's measures and return its figures
proc measure::run {bench stimulus} {
    if {![file readable $stimulus]} {
        error "stimulus $stimulus cannot be read"
    }
    set folder [file join [pwd] build tests [file rootname [file tail $stimulus]]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set channel [open $stimulus r]
    set deck [read $channel]
    close $channel
    set deck [string map [list ".end\n" ""] $deck]
    append deck \n [cards $bench] \n .end \n
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder

    # Run in the folder, since the AC benches write their curves beside them
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    if {$failed} {
        if {![string match "*Total elapsed time*" $log]} {
            error "ngspice failed on $stimulus: [lindex [split $log \n] end]"
        }
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR)(:|\s)|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice on $stimulus: [string trim $line]"
        }
        if {[regexp -nocase {^\s*(\S+)\s.*failed} $line -> name] && [string match -nocase "*meas*" $line]} {
            error "measure $name failed on $stimulus"
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*failed} $line -> name]} {
            error "measure $name failed on $stimulus"
        }
    }
    return $figures
}

# Read one figure, failing when it is absent
proc measure::figure {figures name} {
    set key [string tolower $name]
    if {![dict exists $figures $key]} {
        error "figure $name was not printed"
    }
    return [dict get $figures $key]
}
