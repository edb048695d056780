# Model fit procedures
package require Tcl 8.6

# Tell whether a value is a finite number
proc number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Read one figure, failing when a deck did not print it or printed no number
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name was printed"
    }
    set value [dict get $figures $name]
    if {![number $value]} {
        error "figure $name is no number: '$value'"
    }
    return $value
}

# Read the figures that an ngspice log printed as name = value
proc printed {path} {
    set channel [open $path]
    set log [read $channel]
    close $channel
    set figures {}
    foreach {line key value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $log] {
        if {![number $value]} {
            error "$path: bad figure '[string trim $line]'"
        }
        dict set figures $key $value
    }
    return $figures
}

# Return the tail current, from the tail units' share of the bias deck's reference current
proc tail_current {figures reference} {
    set units [figure $figures ntail]
    if {$units < 12 || $units > 20} {
        error "the tail units carry $units times the reference current, not near their 16 units"
    }
    expr {$units * $reference}
}

# Return the amplifier's normalised transconductance, gm = gmi itail / 2 at balance
proc amp_gain {gm itail} {
    if {$itail <= 0} {
        error "no tail current to normalise the transconductance by"
    }
    expr {2.0 * abs($gm) / $itail}
}

# Read a wrdata table into columns
proc columns {path} {
    set channel [open $path]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set result {}
    foreach row $rows {
        set index 0
        foreach value $row {
            if {![number $value]} {
                error "$path: bad number '$value'"
            }
            dict lappend result $index $value
            incr index
        }
    }
    if {![dict size $result]} {
        error "$path holds no data"
    }
    return $result
}

# EKV interpolation, weak to strong inversion
proc ekv {x slope} {
    set u [expr {$x / (2.0 * $slope * $::ut)}]
    set soft [expr {$u > 40 ? $u : log(1.0 + exp($u))}]
    expr {$soft * $soft}
}

# Fit I = is * F(v - vt) over points, in the log domain, by a grid over vt and n
proc fit_ekv {voltages currents lows highs} {
    lassign $lows vt_low n_low
    lassign $highs vt_high n_high
    set best {}
    for {set vt $vt_low} {$vt <= $vt_high} {set vt [expr {$vt + 0.005}]} {
        for {set n $n_low} {$n <= $n_high} {set n [expr {$n + 0.01}]} {
            set sum 0.0
            set count 0
            foreach v $voltages i $currents {
                set sum [expr {$sum + log($i) - log([ekv [expr {$v - $vt}] $n])}]
                incr count
            }
            set logis [expr {$sum / $count}]
            set error 0.0
            foreach v $voltages i $currents {
                set error [expr {$error + pow(log($i) - $logis - log([ekv [expr {$v - $vt}] $n]), 2)}]
            }
            if {$best eq "" || $error < [lindex $best 0]} {
                set best [list $error [expr {exp($logis)}] $vt $n]
            }
        }
    }
    lrange $best 1 end
}

# Keep points whose current lies in a range; a current of the wrong sign is dropped
proc within {voltages currents low high} {
    set kept {{} {}}
    foreach v $voltages i $currents {
        if {$i >= $low && $i <= $high} {
            lset kept 0 end+1 $v
            lset kept 1 end+1 $i
        }
    }
    return $kept
}

# Read the parameter names that a Verilog-A module declares
proc declared {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    foreach {- name} [regexp -all -inline -line {^\s*parameter\s+(?:real|integer)\s+(\w+)} $text] {
        lappend names $name
    }
    if {![llength $names]} {
        error "$path declares no parameters"
    }
    return $names
}

# Return the declared parameters that are neither fitted nor listed with a reason
proc unaccounted {declared fitted unfitted} {
    set missing {}
    foreach name $declared {
        if {$name ni $fitted && $name ni $unfitted} {
            lappend missing $name
        }
    }
    return $missing
}
