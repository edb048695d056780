# Netlist comparison
package require Tcl 8.6

namespace eval compare {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable functions {int abs sqrt min max exp log pow}
    variable sizes {w l nf}
    variable areas {ad as pd ps}
    variable defaults {nf 1}
}

# Read a SPICE number with an optional scale suffix, or return {}
proc compare::number {word} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$}
    if {![regexp -nocase $pattern $word -> mantissa suffix]} {
        return {}
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne {}} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Evaluate one parameter of a device, following expressions into its other parameters
proc compare::value {device key {seen {}}} {
    variable functions
    variable defaults
    set params [dict get $device params]
    set name [dict get $device name]
    if {![dict exists $params $key]} {
        if {[dict exists $defaults $key]} {
            return [expr {double([dict get $defaults $key])}]
        }
        error "$name: no parameter $key"
    }
    if {$key in $seen} {
        error "$name: parameter $key refers to itself"
    }
    set text [dict get $params $key]
    if {[regexp {^(['"])(.*)\1$} $text -> quote inner] || [regexp {^\{(.*)\}$} $text -> inner]} {
        set text $inner
    }
    set plain [number $text]
    if {$plain ne {}} {
        return $plain
    }

    # Rewrite the expression for Tcl, with every number and parameter as a double
    set script {}
    set rest $text
    while {$rest ne {}} {
        if {[regexp {^\s+} $rest space]} {
            append script " "
        } elseif {[regexp -nocase {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?(?:meg|[tgkmunpfa])?} $rest space]} {
            append script "double([number $space])"
        } elseif {[regexp {^[A-Za-z_]\w*} $rest space]} {
            set word [string tolower $space]
            if {[regexp {^\s*\(} [string range $rest [string length $space] end]]} {
                if {$word ni $functions} {
                    error "$name: unknown function $space in $key='$text'"
                }
                append script $word
            } else {
                append script "double([value $device $word [linsert $seen end $key]])"
            }
        } elseif {[regexp {^[-+*/(),]} $rest space]} {
            append script $space
        } else {
            error "$name: cannot read $key='$text'"
        }
        set rest [string range $rest [string length $space] end]
    }
    if {[catch {expr $script} result]} {
        error "$name: cannot evaluate $key='$text': $result"
    }
    return [expr {double($result)}]
}

# Split a card into words, keeping quoted expressions whole
proc compare::words {line where} {
    if {[regexp -all {'} $line] % 2 || [regexp -all {"} $line] % 2 ||
        [regexp -all {\{} $line] != [regexp -all {\}} $line]} {
        error "$where: unbalanced quotes or braces"
    }
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {(?:'[^']*'|"[^"]*"|\{[^\}]*\}|[^\s'"\{\}])+} $line]
}

# Restore the top cell's .subckt and .ends, which xschem comments out, and drop .end
proc compare::plain {text} {
    set lines {}
    set top 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\*\*\.(subckt|ends)\M(.*)$} $line -> card tail]} {
            set line ".$card$tail"
            set top [expr {[string tolower $card] eq "subckt"}]
        } elseif {$top && [regexp {^\*\+(.*)$} $line -> tail]} {
            set line "+$tail"
        } else {
            set top 0
        }
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Read the one subcircuit of a SPICE file, as written by hand or by xschem
proc compare::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist not found: $path"
    }
    set in [open $path]
    set text [::read $in]
    close $in

    # Join continuation lines, and keep each card's first line number
    set lines {}
    set number 0
    foreach line [split [plain $text] \n] {
        incr number
        regsub {(^|\s)[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path line $number: continuation with no card before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set cell {}
    set inside 0
    set closed 0
    set devices {}
    foreach entry $lines {
        lassign $entry number line
        set where "$path line $number"
        set words [words $line $where]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside || $closed} {
                error "$where: more than one .subckt"
            }
            set words [lsearch -all -inline -not -nocase $words params:]
            if {[llength $words] < 2} {
                error "$where: .subckt with no name"
            }
            set cell [lindex $words 1]
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            set inside 1
        } elseif {$first eq ".ends"} {
            if {!$inside} {
                error "$where: .ends with no .subckt"
            }
            set inside 0
            set closed 1
        } elseif {[string index $first 0] eq "."} {
            error "$where: unexpected card [lindex $words 0]"
        } elseif {!$inside} {
            error "$where: device outside the .subckt: [lindex $words 0]"
        } elseif {[string index $first 0] ne "x"} {
            error "$where: [lindex $words 0] is not a subcircuit instance; kit devices are X lines"
        } else {
            lappend devices [device $words $where]
        }
    }
    if {$cell eq {}} {
        error "$path: no .subckt line"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    if {![llength $devices]} {
        error "$path: .subckt $cell holds no devices"
    }
    return [dict create path $path cell $cell ports $ports devices $devices]
}

# Read one X line into its name, nets, model and parameters
proc compare::device {words where} {
    set name [lindex $words 0]
    set plain {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[dict size $params]} {
                error "$where: $name: net or model '$word' after the parameters"
            }
            lappend plain $word
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
            error "$where: $name: bad parameter '$word'"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            error "$where: $name: parameter $key given twice"
        }
        dict set params $key $value
    }
    if {[llength $plain] < 2} {
        error "$where: $name: no nets or no model"
    }
    return [dict create name $name nets [lrange $plain 0 end-1] \
        model [lindex $plain end] params $params]
}

# Evaluate the sizes that are compared, with the defaults of a MOS
proc compare::sizes {device} {
    variable sizes
    variable defaults
    set mos [regexp -nocase {fet} [dict get $device model]]
    set result {}
    foreach key $sizes {
        if {[dict exists $device params $key] || ($mos && [dict exists $defaults $key])} {
            dict set result $key [format %.9g [value $device $key]]
        }
    }
    return $result
}

# Describe a device by its model, nets after port mapping, and sizes
proc compare::signature {device map} {
    set nets {}
    foreach net [dict get $device nets] {
        set key [string tolower $net]
        lappend nets [expr {[dict exists $map $key] ? [dict get $map $key] : $net}]
    }
    return [list [string tolower [dict get $device model]] [string toupper $nets] [sizes $device]]
}

proc compare::show {device signature} {
    lassign $signature model nets sizes
    set text "[dict get $device name] [dict get $device model] $nets"
    dict for {key value} $sizes {
        append text " $key=$value"
    }
    return $text
}

# Check the rules that every kit device must keep on its own
proc compare::rules {circuit side} {
    variable areas
    set errors {}
    foreach device [dict get $circuit devices] {
        set name [dict get $device name]
        foreach key {m mult} {
            if {[dict exists $device params $key] && [value $device $key] != 1} {
                lappend errors "$name in the $side: $key=[dict get $device params $key]; repeat the instance instead"
            }
        }
        if {![regexp -nocase {fet} [dict get $device model]]} {
            continue
        }
        foreach key $areas {
            if {![dict exists $device params $key]} {
                lappend errors "$name in the $side: no junction area $key"
            } elseif {[value $device $key] <= 0} {
                lappend errors "$name in the $side: junction area $key is not positive"
            }
        }
    }
    return $errors
}

# Compare two circuits device by device, whatever their names and order
proc compare::circuits {netlist reference} {
    variable areas
    set errors {}
    set notes {}

    # Match the cells and their ports by position
    if {![string equal -nocase [dict get $netlist cell] [dict get $reference cell]]} {
        lappend errors "cell [dict get $netlist cell] in the netlist, [dict get $reference cell] in the reference"
    }
    set ports [dict get $netlist ports]
    set wanted [dict get $reference ports]
    if {[string toupper $ports] ne [string toupper $wanted]} {
        lappend errors "ports ($ports) in the netlist, ($wanted) in the reference"
    }
    set map {}
    if {[llength $ports] == [llength $wanted]} {
        foreach port $ports other $wanted {
            dict set map [string tolower $port] $other
        }
    }
    lappend errors {*}[rules $netlist netlist] {*}[rules $reference reference]

    # Group the devices of each side by signature
    foreach side {netlist reference} circuit [list $netlist $reference] {
        set groups($side) {}
        foreach device [dict get $circuit devices] {
            dict lappend groups($side) [signature $device [expr {$side eq "netlist" ? $map : {}}]] $device
        }
    }

    # Pair the devices that match, and keep the rest
    set extra(netlist) {}
    set extra(reference) {}
    foreach signature [lsort -unique [concat [dict keys $groups(netlist)] [dict keys $groups(reference)]]] {
        set ours [expr {[dict exists $groups(netlist) $signature] ? [dict get $groups(netlist) $signature] : {}}]
        set theirs [expr {[dict exists $groups(reference) $signature] ? [dict get $groups(reference) $signature] : {}}]
        set count [expr {min([llength $ours], [llength $theirs])}]
        foreach device [lrange $ours 0 $count-1] other [lrange $theirs 0 $count-1] {
            # Note junction areas that differ by more than rounding
            foreach key $areas {
                if {[dict exists $device params $key] && [dict exists $other params $key]} {
                    set a [value $device $key]
                    set b [value $other $key]
                    if {abs($a - $b) > 1e-2 * max(abs($a), abs($b))} {
                        lappend notes "[dict get $device name]: $key [format %.6g $a] in the netlist, [format %.6g $b] in the reference"
                    }
                }
            }
        }
        foreach device [lrange $ours $count end] {
            lappend extra(netlist) [list $device $signature]
        }
        foreach device [lrange $theirs $count end] {
            lappend extra(reference) [list $device $signature]
        }
    }

    # Explain each difference, by instance name where both sides have it
    set left {}
    foreach item $extra(reference) {
        dict set left [string tolower [dict get [lindex $item 0] name]] $item
    }
    foreach item $extra(netlist) {
        lassign $item device signature
        set key [string tolower [dict get $device name]]
        if {![dict exists $left $key]} {
            lappend errors "not in the reference: [show $device $signature]"
            continue
        }
        lassign [dict get $left $key] other theirs
        dict unset left $key
        set parts {}
        foreach label {model nets} index {0 1} {
            if {[lindex $signature $index] ne [lindex $theirs $index]} {
                lappend parts "$label [lindex $signature $index] in the netlist, [lindex $theirs $index] in the reference"
            }
        }
        set ourSizes [lindex $signature 2]
        set theirSizes [lindex $theirs 2]
        foreach size [lsort -unique [concat [dict keys $ourSizes] [dict keys $theirSizes]]] {
            set a [expr {[dict exists $ourSizes $size] ? [dict get $ourSizes $size] : "none"}]
            set b [expr {[dict exists $theirSizes $size] ? [dict get $theirSizes $size] : "none"}]
            if {$a ne $b} {
                lappend parts "$size $a in the netlist, $b in the reference"
            }
        }
        lappend errors "[dict get $device name] differs: [join $parts {; }]"
    }
    dict for {key item} $left {
        lassign $item device signature
        lappend errors "missing from the netlist: [show $device $signature]"
    }
    return [dict create errors $errors notes $notes devices [llength [dict get $netlist devices]]]
}

# Compare two files and report; return 1 when they hold the same circuit
proc compare::files {netlist reference} {
    set result [circuits [read $netlist] [read $reference]]
    set cell [file rootname [file tail $reference]]
    foreach note [dict get $result notes] {
        puts "  note: $note"
    }
    foreach message [dict get $result errors] {
        puts "  error: $message"
    }
    set count [llength [dict get $result errors]]
    if {$count} {
        puts "compare $cell: $count [expr {$count == 1 ? "difference" : "differences"}]"
        return 0
    }
    puts "compare $cell: [dict get $result devices] devices, same circuit"
    return 1
}

# Compare the given pairs of netlists
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set pairs $argv
    if {![llength $pairs] || [llength $pairs] % 2} {
        puts stderr "usage: tclsh xschem/compare.tcl NETLIST REFERENCE ?NETLIST REFERENCE ...?"
        exit 2
    }
    set failed 0
    foreach {netlist reference} $pairs {
        if {[catch {compare::files $netlist $reference} same]} {
            puts "compare [file rootname [file tail $reference]]: $same"
            set same 0
        }
        incr failed [expr {!$same}]
    }
    exit [expr {$failed > 0}]
}
