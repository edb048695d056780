# Device voltage check
package require Tcl 8.6

set cell niprail
set models {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

proc note {message} {
    puts "stress: $message"
    flush stdout
}

# Split a card into words, keeping quoted and braced values whole
proc words {card} {
    set pieces [regexp -all -inline {(?:[^\s'"\{(]+|'[^']*'|"[^"]*"|\{[^\}]*\}|\([^)]*\))+} $card]
    set words {}
    set join 0
    foreach piece $pieces {
        if {$join || [string index $piece 0] eq "="} {
            lset words end "[lindex $words end]$piece"
        } else {
            lappend words $piece
        }
        set join [expr {[string index $piece end] eq "="}]
    }
    return $words
}

# Read a netlist into cards, following its relative includes
proc cards {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read the netlist $path"
    }
    set text [read $channel]
    close $channel
    set cards {}
    set control 0
    foreach line [split [string map {\r ""} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s(?:\$|;).*$} $line "" line
        set first [string tolower [lindex [words $line] 0]]
        if {$first eq ".control"} {
            set control 1
            continue
        }
        if {$first eq ".endc"} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                fail "$path begins with a continuation line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        if {$first in {.include .inc}} {
            set file [string trim [lindex [words $line] 1] {'"}]
            if {[file pathtype $file] eq "relative"} {
                lappend cards {*}[cards [file join [file dirname $path] $file]]
            }
            continue
        }
        lappend cards $line
    }
    return $cards
}

# Collect subcircuits and top-level instances
proc parse {cards} {
    global definitions top
    set current ""
    foreach card $cards {
        set words [string tolower [words $card]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                fail "subcircuit [lindex $words 1] is defined inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0 && $word ne "params:"} {
                    lappend ports $word
                }
            }
            set body {}
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                fail ".ends without .subckt: $card"
            }
            set definition [list $ports $body]
            if {[info exists definitions($current)] && $definitions($current) ne $definition} {
                fail "subcircuit $current is defined twice with different contents"
            }
            set definitions($current) $definition
            set current ""
            continue
        }
        set element ""
        switch -- [string index $first 0] {
            x {
                set names {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0 && $word ne "params:"} {
                        lappend names $word
                    }
                }
                if {[llength $names] < 1} {
                    fail "instance without a subcircuit: $card"
                }
                set element [list $first [lrange $names 0 end-1] [lindex $names end]]
            }
            m {
                if {[llength $words] < 6} {
                    fail "MOS card without four nets and a model: $card"
                }
                set element [list $first [lrange $words 1 4] [lindex $words 5]]
            }
        }
        if {$element eq ""} {
            continue
        }
        if {$current eq ""} {
            lappend top $element
        } else {
            lappend body $element
        }
    }
    if {$current ne ""} {
        fail "subcircuit $current has no .ends"
    }
}

# Flatten one instance into device records {path drain gate source bulk}
proc expand {element prefix map inside} {
    global definitions models cell found
    lassign $element name nets model
    set path $prefix$name
    set mapped {}
    foreach net $nets {
        if {$net in {0 gnd}} {
            lappend mapped 0
        } elseif {[dict exists $map $net]} {
            lappend mapped [dict get $map $net]
        } else {
            lappend mapped $prefix$net
        }
    }
    if {$model in $models} {
        if {[llength $mapped] != 4} {
            fail "$path has [llength $mapped] nets, not drain, gate, source and bulk"
        }
        if {$inside} {
            lappend found [list $path {*}$mapped]
        }
        return
    }
    if {![info exists definitions($model)]} {
        if {[string match sky130_fd_pr__* $model] || [string index $name 0] ne "x"} {
            return
        }
        fail "$path instantiates $model, which no netlist defines"
    }
    lassign $definitions($model) ports body
    if {[llength $ports] != [llength $mapped]} {
        fail "$path gives $model [llength $mapped] nets for [llength $ports] ports"
    }
    set inner {}
    foreach port $ports net $mapped {
        dict set inner $port $net
    }
    if {$model eq $cell} {
        incr ::instances
        set inside 1
    }
    foreach child $body {
        expand $child $path. $inner $inside
    }
}

# Read a raw file and return its vector names and data
proc waveforms {path} {
    if {[catch {open $path rb} channel]} {
        fail "cannot read the waveforms $path"
    }
    set header {}
    set format ""
    while {[gets $channel line] >= 0} {
        if {$line eq "Binary:"} {
            set format binary
            break
        }
        if {$line eq "Values:"} {
            set format ascii
            break
        }
        lappend header $line
    }
    set data [read $channel]
    close $channel
    if {$format eq ""} {
        fail "$path has no Binary: or Values: section"
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        set line [lsearch -inline -glob $header "$key:*"]
        if {$line eq ""} {
            fail "$path has no $key line"
        }
        set fields($key) [string trim [string range $line [string length $key:] end]]
    }
    if {$fields(Flags) ne "real"} {
        fail "$path holds $fields(Flags) data, not real"
    }
    set count $fields(No. Variables)
    set points $fields(No. Points)
    if {![string is integer -strict $count] || $count < 1 || ![string is integer -strict $points] || $points < 1} {
        fail "$path gives $count variables and $points points"
    }
    set first [lsearch -exact $header Variables:]
    if {$first < 0 || [llength $header] < $first + 1 + $count} {
        fail "$path does not list its $count variables"
    }
    set names {}
    foreach line [lrange $header [expr {$first + 1}] [expr {$first + $count}]] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3 || [lindex $words 0] ne [llength $names] / 2} {
            fail "$path has a garbled variable line: $line"
        }
        lappend names [string tolower [lindex $words 1]] [lindex $words 2]
    }
    if {[lindex $names 0] ne "time"} {
        fail "$path is not a transient: its first variable is [lindex $names 0]"
    }

    # Check that the data holds exactly the points that the header gives
    if {$format eq "binary"} {
        set size [string length $data]
        if {$size != 8 * $count * $points} {
            fail "$path holds $size bytes of data, not $points points of $count variables"
        }
        set rows [list binary $data]
    } else {
        set values [regexp -all -inline {\S+} $data]
        if {[llength $values] != ($count + 1) * $points} {
            fail "$path holds [llength $values] values, not $points points of $count variables"
        }
        for {set point 0} {$point < $points} {incr point} {
            set offset [expr {$point * ($count + 1)}]
            if {[lindex $values $offset] ne $point} {
                fail "$path has point [lindex $values $offset] where point $point belongs"
            }
        }
        set rows [list ascii $values]
    }
    return [list $names $count $points $rows]
}

# Return one point's values, with ground appended as the last one
proc row {rows count point} {
    if {[lindex $rows 0] eq "binary"} {
        binary scan [lindex $rows 1] @[expr {8 * $count * $point}]q$count values
    } else {
        set offset [expr {$point * ($count + 1) + 1}]
        set values [lrange [lindex $rows 1] $offset [expr {$offset + $count - 1}]]
    }
    lappend values 0.0
    return $values
}

# Find the files
if {[llength $argv] > 2} {
    fail "usage: tclsh scripts/stress.tcl ?deck? ?waveforms?"
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set deck [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $folder run.sp]}]
set raw [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $folder stress.raw]}]

# List the devices of every regulator in the deck
set top {}
set found {}
set instances 0
parse [cards $deck]
foreach element $top {
    expand $element "" {} 0
}
if {$instances == 0} {
    fail "$deck has no instance of $cell"
}
if {![llength $found]} {
    fail "$deck has no g5v0d10v5 device inside $cell"
}
note "[llength $found] g5v0d10v5 devices in $instances instances of $cell"

# Map each net to its vector
lassign [waveforms $raw] names count points rows
set column(0) $count
set index 0
foreach {name type} $names {
    if {$type eq "voltage"} {
        regexp {^v\((.*)\)$} $name -> name
        set column($name) $index
    }
    incr index
}
note "$count vectors and $points points in $raw"
set pairs {}
set slots {}
foreach device $found {
    set nets [lrange $device 1 4]
    foreach net $nets {
        if {![info exists column($net)]} {
            fail "net $net of [lindex $device 0] has no vector in $raw"
        }
    }
    lassign $nets drain gate source bulk
    set slot {}
    foreach {from to} [list $gate $source $gate $drain $drain $source $gate $bulk] {
        set key "$column($from) $column($to)"
        if {![dict exists $slots $key]} {
            dict set slots $key [expr {[llength $pairs] / 2}]
            lappend pairs {*}$key
        }
        lappend slot [dict get $slots $key]
    }
    lappend device_slots $slot
}

# Take the largest difference of each net pair over the transient
set peak [lrepeat [expr {[llength $pairs] / 2}] 0.0]
set when [lrepeat [expr {[llength $pairs] / 2}] 0]
if {[catch {
    for {set point 0} {$point < $points} {incr point} {
        set values [row $rows $count $point]
        set index 0
        foreach {from to} $pairs {
            set difference [expr {abs([lindex $values $from] - [lindex $values $to])}]
            if {$difference > [lindex $peak $index]} {
                lset peak $index $difference
                lset when $index $point
            }
            incr index
        }
    }
} message]} {
    fail "$raw holds a value that is no number: $message"
}

# Find the worst device for each figure
set labels {{gate to source} {gate to drain} {drain to source} {gate to bulk}}
foreach figure {oxide channel bulk} {
    set worst($figure) {-1 {} {} 0}
}
foreach device $found slot $device_slots {
    foreach kind {0 1 2 3} figure {oxide oxide channel bulk} {
        set value [lindex $peak [lindex $slot $kind]]
        if {$value > [lindex $worst($figure) 0]} {
            set worst($figure) [list $value $device $kind [lindex $when [lindex $slot $kind]]]
        }
    }
}
foreach figure {oxide channel bulk} {
    lassign $worst($figure) value device kind point
    set time [lindex [row $rows $count $point] 0]
    lassign $device path drain gate source bulk
    set case [lindex [split $path .] 0]
    note [format "worst %s %.4g V on %s (drain %s, gate %s, source %s, bulk %s), case %s, at %.2f us" \
        [lindex $labels $kind] $value $path $drain $gate $source $bulk $case [expr {$time * 1e6}]]
}

puts [format "gate_oxide_v = %.5g" [lindex $worst(oxide) 0]]
puts [format "drain_source_v = %.5g" [lindex $worst(channel) 0]]
