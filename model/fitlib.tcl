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

# Return the first abscissa at which a curve rises through a level, by linear interpolation
proc crossing {xs ys level} {
    set previous {}
    foreach x $xs y $ys {
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {$y0 < $level && $y >= $level} {
                return [expr {$x0 + ($level - $y0) * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    error "the curve never rises through $level"
}

# Return a curve's value at an abscissa inside its range, by linear interpolation
proc value_at {xs ys at} {
    set previous {}
    foreach x $xs y $ys {
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {$at >= $x0 && $at <= $x} {
                return [expr {$x == $x0 ? $y : $y0 + ($at - $x0) * ($y - $y0) / ($x - $x0)}]
            }
        }
        set previous [list $x $y]
    }
    error "$at lies outside the curve"
}

# Return the transconductance's weak-inversion limit and the pair's specific
# current from the normalised gain 2 gm / itail at two tail currents, for
# gm = gmi itail / 2 * 2 / (1 + sqrt(1 + 2 itail / ispec))
proc pair_knee {gain_low tail_low gain_high tail_high} {
    foreach value [list $gain_low $tail_low $gain_high $tail_high] {
        if {![number $value] || $value <= 0} {
            error "pair gains and tails must be positive numbers, not '$value'"
        }
    }
    if {$tail_high <= $tail_low} {
        error "the second tail current $tail_high is not above the first, $tail_low"
    }
    set target [expr {$gain_low / $gain_high}]
    if {$target <= 1.0} {
        error "gm per tail current does not fall from $tail_low to $tail_high A"
    }
    set low 1e-12
    set high 1.0
    for {set step 0} {$step < 200} {incr step} {
        set ispec [expr {sqrt($low * $high)}]
        set ratio [expr {(1 + sqrt(1 + 2 * $tail_high / $ispec)) / (1 + sqrt(1 + 2 * $tail_low / $ispec))}]
        if {$ratio > $target} {
            set low $ispec
        } else {
            set high $ispec
        }
    }
    set ispec [expr {sqrt($low * $high)}]
    list [expr {$gain_low * (1 + sqrt(1 + 2 * $tail_low / $ispec)) / 2}] $ispec
}

# Return the output resistance and the output voltage of zero current from an
# output sweep, over ten points either side of its middle
proc output_law {voltages currents} {
    set middle [expr {[llength $voltages] / 2}]
    if {$middle < 5 || [llength $currents] != [llength $voltages]} {
        error "the output sweep holds too few points"
    }
    set upper [expr {$middle + 5}]
    set lower [expr {$middle - 5}]
    set slope [expr {([lindex $currents $upper] - [lindex $currents $lower]) / ([lindex $voltages $upper] - [lindex $voltages $lower])}]
    if {$slope == 0} {
        error "the output current does not move with the output voltage"
    }
    list [expr {1.0 / abs($slope)}] [expr {[lindex $voltages $middle] - [lindex $currents $middle] / $slope}]
}

# Return the ratio of tail boost to pass current at 5 mA and its change per
# e-fold of pass current, by least squares over pass currents from low to high.
# The tail and pass currents are taken at the same VSG points, and the boost is
# the tail current less base, its value with the replica off.
proc boost_law {tails passes base low high} {
    if {[llength $tails] != [llength $passes]} {
        error "the tail and pass sweeps differ in length"
    }
    set xs {}
    set ys {}
    foreach tail $tails pass $passes {
        if {$pass >= $low && $pass <= $high} {
            lappend xs [expr {log($pass / 5e-3)}]
            lappend ys [expr {($tail - $base) / $pass}]
        }
    }
    set count [llength $xs]
    if {$count < 5} {
        error "only $count points of the pass sweep lie between $low and $high A"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set ratio [expr {($sy - $slope * $sx) / $count}]
    if {$ratio <= 0} {
        error "the tail boost at 5 mA is $ratio times the pass current, not positive"
    }
    list $ratio $slope
}

# Return the feed-forward's input and mirror time constants from its low-frequency
# capacitance, the real part of its admittance at low frequency, and the frequency
# and real part where the admittance turns real, for
# Y = g0 + j w cff / ((1 + j w t1) (1 + j w t2))
proc slope_poles {cff g0 f90 re90} {
    foreach value [list $cff $f90] {
        if {![number $value] || $value <= 0} {
            error "the feed-forward's capacitance and turning frequency must be positive, not '$value'"
        }
    }
    if {$re90 <= $g0} {
        error "the admittance at $f90 Hz has no real part above its low-frequency $g0 S"
    }
    set sum [expr {$cff / ($re90 - $g0)}]
    set product [expr {1.0 / pow(2 * acos(-1) * $f90, 2)}]
    set discriminant [expr {$sum * $sum - 4 * $product}]
    if {$discriminant < 0} {
        error "the feed-forward's poles are complex"
    }
    list [expr {($sum + sqrt($discriminant)) / 2}] [expr {($sum - sqrt($discriminant)) / 2}]
}
