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

# Return the slope and intercept of the least-squares line through x and y
proc line_fit {xs ys} {
    set count [llength $xs]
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
    list $slope [expr {($sy - $slope * $sx) / $count}]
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
    lassign [line_fit $xs $ys] slope ratio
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

# Return a SPICE value, with its scale suffix, as a number
proc spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is no SPICE value"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$mantissa * $scale}
}

# Return one element as name, kind, nodes, model and value, or nothing when it
# cannot be read. An instance's value is its sorted parameters.
proc spice_element {tokens} {
    set name [lindex $tokens 0]
    set kind [string index $name 0]
    if {$kind eq "x"} {
        set nodes {}
        foreach token [lrange $tokens 1 end] {
            if {[string match *=* $token]} {
                break
            }
            lappend nodes $token
        }
        if {[llength $nodes] < 2} {
            return ""
        }
        set parameters [lsort [lrange $tokens [expr {[llength $nodes] + 1}] end]]
        return [list $name x [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
    }
    set counts {c 2 r 2 l 2 d 2 v 2 i 2 b 2 f 2 h 2 e 4 g 4 m 4}
    if {![dict exists $counts $kind] || [llength $tokens] < [dict get $counts $kind] + 2} {
        return ""
    }
    set count [dict get $counts $kind]
    set nodes [lrange $tokens 1 $count]
    set next [lindex $tokens [expr {$count + 1}]]
    if {$kind eq "c"} {
        if {[catch {spice_value $next} value]} {
            return ""
        }
        return [list $name c $nodes "" $value]
    }
    list $name $kind $nodes $next ""
}

# Read the subcircuits of a SPICE netlist, each as its ports and its elements.
# Names are folded to lower case, as SPICE ignores case. A subcircuit may be
# repeated, as signoff repeats the leaves of a drawn cell, but only unchanged.
proc spice_cells {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Join continuation lines and drop comments
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: a continuation line opens the file"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Sort the elements into their subcircuits
    set cells {}
    set cell ""
    foreach entry $lines {
        lassign $entry number line
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $tokens 0]
        if {$first eq ".subckt"} {
            set name [lindex $tokens 1]
            if {$cell ne ""} {
                error "$path:$number: subcircuit $name opens inside $cell"
            }
            if {$name eq ""} {
                error "$path:$number: a subcircuit has no name"
            }
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string match *=* $token]} {
                    break
                }
                lappend ports $token
            }
            set elements {}
            set cell $name
            continue
        }
        if {$first eq ".ends"} {
            if {$cell eq ""} {
                error "$path:$number: .ends with no open subcircuit"
            }
            set body [dict create ports $ports elements $elements]
            if {[dict exists $cells $cell] && [dict get $cells $cell] ne $body} {
                error "$path:$number: subcircuit $cell is defined twice, differently"
            }
            dict set cells $cell $body
            set cell ""
            continue
        }
        if {$cell eq "" || [string index $first 0] eq "."} {
            continue
        }
        set element [spice_element $tokens]
        if {$element eq ""} {
            error "$path:$number: cannot read '$line'"
        }
        lappend elements $element
    }
    if {$cell ne ""} {
        error "$path: subcircuit $cell has no .ends"
    }
    if {![dict size $cells]} {
        error "$path holds no subcircuit"
    }
    return $cells
}

# Flatten one subcircuit, expanding the instances of the others read with it.
# A net inside an instance is named instance/net. An instance of a cell that is
# not read fails unless it is a kit device.
proc spice_flat {cells name {prefix ""} {map {}} {depth 0}} {
    if {![dict exists $cells $name]} {
        error "the netlist defines no subcircuit $name"
    }
    if {$depth > 20} {
        error "subcircuit $name nests more than 20 deep"
    }
    set flat {}
    foreach element [dict get $cells $name elements] {
        lassign $element instance kind nodes model value
        set mapped [lmap node $nodes {
            expr {[dict exists $map $node] ? [dict get $map $node] : ($node eq "0" ? "0" : "$prefix$node")}
        }]
        if {$kind eq "x" && [dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $mapped]} {
                error "$instance in $name has [llength $mapped] nodes for the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports node $mapped {
                dict set inner $port $node
            }
            lappend flat {*}[spice_flat $cells $model "$prefix$instance/" $inner [expr {$depth + 1}]]
            continue
        }
        if {$kind eq "x" && ![string match sky130_fd_pr__* $model]} {
            error "$instance in $name is an instance of $model, which the netlist does not define"
        }
        lappend flat [list $prefix$instance $kind $mapped $model $value]
    }
    return $flat
}

# Read one subcircuit of a netlist, flattened
proc spice_cell {path name} {
    spice_flat [spice_cells $path] [string tolower $name]
}

# Return the capacitance on a net, in all or only to the partner nets given,
# failing when no element of the cell touches the net
proc net_capacitance {elements net {partners *}} {
    set net [string tolower $net]
    set partners [string tolower $partners]
    set found 0
    set total 0.0
    foreach element $elements {
        lassign $element - kind nodes - value
        if {$net ni $nodes} {
            continue
        }
        set found 1
        if {$kind ne "c"} {
            continue
        }
        lassign $nodes a b
        set other [expr {$a eq $net ? $b : $a}]
        if {$other eq $net} {
            continue
        }
        if {$partners eq "*" || $other in $partners} {
            set total [expr {$total + $value}]
        }
    }
    if {!$found} {
        error "no element of the cell touches net $net"
    }
    return $total
}

# Return the nets of a chain of equal two-terminal devices of one model, from
# the top net down to the far end, each with its fraction of the chain from the
# bottom. Devices with both ends on one net (dummies) are left out.
proc chain {elements model top} {
    set model [string tolower $model]
    set top [string tolower $top]
    set devices {}
    foreach element $elements {
        lassign $element name kind nodes device value
        if {$kind eq "x" && $device eq $model && [lindex $nodes 0] ne [lindex $nodes 1]} {
            lappend devices [list $name [lrange $nodes 0 1] $value]
        }
    }
    set nets [list $top]
    set used {}
    set size ""
    while 1 {
        set here [lindex $nets end]
        set next {}
        foreach device $devices {
            lassign $device name ends value
            if {$name ni $used && $here in $ends} {
                lappend next $device
            }
        }
        if {![llength $next]} {
            break
        }
        if {[llength $next] > 1} {
            error "the chain of $model branches at net $here"
        }
        lassign [lindex $next 0] name ends value
        if {$size eq ""} {
            set size $value
        } elseif {$value ne $size} {
            error "device $name of the chain is '$value', not '$size' as the others"
        }
        lappend used $name
        set far [expr {[lindex $ends 0] eq $here ? [lindex $ends 1] : [lindex $ends 0]}]
        if {$far in $nets} {
            error "the chain of $model closes on itself at net $far"
        }
        lappend nets $far
    }
    set count [llength $used]
    if {$count < 2} {
        error "no chain of $model starts at net $top"
    }
    set positions {}
    set index 0
    foreach net $nets {
        dict set positions $net [expr {double($count - $index) / $count}]
        incr index
    }
    return $positions
}

# Return the capacitance at a divider's tap that gives the tap the same
# first-order delay as the capacitors on the divider's nets. Capacitors to the
# output nets carry the output, and other nets are taken as AC ground.
proc tap_capacitance {elements positions tap outputs} {
    set tap [string tolower $tap]
    if {![dict exists $positions $tap]} {
        error "net $tap is not on the divider"
    }
    set outputs [string tolower $outputs]
    set at [dict get $positions $tap]
    if {$at <= 0 || $at >= 1} {
        error "net $tap is at an end of the divider"
    }
    set sum 0.0
    foreach element $elements {
        lassign $element - kind nodes - value
        if {$kind ne "c"} {
            continue
        }
        set levels {}
        set weights {}
        foreach net $nodes {
            if {[dict exists $positions $net]} {
                set x [dict get $positions $net]
                lappend levels $x
                lappend weights [expr {min($x, $at) * (1.0 - max($x, $at))}]
            } else {
                lappend levels [expr {$net in $outputs ? 1.0 : 0.0}]
                lappend weights 0.0
            }
        }
        lassign $levels xa xb
        lassign $weights za zb
        set sum [expr {$sum + $value * ($xa - $xb) * ($za - $zb)}]
    }
    expr {$sum / ($at * $at * (1.0 - $at))}
}

# Return an instance of a subcircuit read by spice_cells, each port wired to
# the net that nets gives for it or else to a net of the port's own name.
# A net given for a port that the subcircuit lacks fails.
proc wired {cells cell instance {nets {}}} {
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} {
        error "the netlist defines no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    dict for {port net} $nets {
        if {[string tolower $port] ni $ports} {
            error "$cell has no port $port"
        }
    }
    set line [list x$instance]
    foreach port $ports {
        set net $port
        dict for {name given} $nets {
            if {[string tolower $name] eq $port} {
                set net $given
            }
        }
        lappend line $net
    }
    lappend line $cell
    join $line
}

# Return the brown-out comparators' parameters from the leaf's figures: the
# falling trip and hysteresis of each at its tap against the reference, the
# time constants of a state that crosses its midpoint after the measured set
# and clear delays (tau ln 2), and each comparator's supply current in units
# of the reference current, with its tap high and low
proc comparator_fit {figures vref reference} {
    set result {}
    foreach channel {a b} {
        set fall [figure $figures bo_fall_$channel]
        set rise [figure $figures bo_rise_$channel]
        if {abs($fall - $vref) > 0.05} {
            error "comparator [string toupper $channel] falls at $fall V, not near the reference $vref V"
        }
        if {$rise <= $fall} {
            error "comparator [string toupper $channel] rises at $rise V, not above its fall at $fall V"
        }
        dict set result vos_bo_$channel [expr {$fall - $vref}]
        dict set result hys_bo_$channel [expr {$rise - $fall}]
    }
    foreach edge {set clear} {
        set sum 0.0
        foreach channel {a b} {
            set delay [figure $figures bo_${edge}_$channel]
            if {$delay <= 0} {
                error "comparator [string toupper $channel] has a $edge delay of $delay s"
            }
            set sum [expr {$sum + $delay}]
        }
        dict set result tbo_$edge [expr {$sum / 2 / log(2)}]
    }
    foreach state {good low} {
        set current [figure $figures bo_icc_$state]
        if {$current <= 0} {
            error "the comparators draw $current A with the taps $state"
        }
        dict set result nbo_$state [expr {$current / 2 / $reference}]
    }
    return $result
}

# Return the largest difference between the model's falling thresholds and
# the transistors', over both comparators, in mV
proc threshold_error {figures} {
    set worst ""
    foreach channel {a b} {
        set model [figure $figures bo_fall_${channel}_model]
        set transistor [figure $figures bo_fall_${channel}_transistor]
        set difference [expr {1000.0 * abs($model - $transistor)}]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# Return the current limit's gain and threshold, pull = gain (pass - threshold),
# by least squares over the points whose pull-up into GATE lies between low
# and high, from pass currents and pull-up currents taken at the same VSG
proc limit_law {passes pulls low high} {
    if {[llength $passes] != [llength $pulls]} {
        error "the pass and pull-up sweeps differ in length"
    }
    set xs {}
    set ys {}
    foreach pass $passes pull $pulls {
        if {$pull >= $low && $pull <= $high} {
            lappend xs $pass
            lappend ys $pull
        }
    }
    set count [llength $xs]
    if {$count < 5} {
        error "only $count points of the sweep pull GATE up by $low to $high A, so the leaf shows no current limit"
    }
    lassign [line_fit $xs $ys] slope intercept
    if {$slope <= 0} {
        error "the pull-up into GATE does not grow with the pass current"
    }
    list $slope [expr {-$intercept / $slope}]
}
