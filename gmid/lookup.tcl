# gm/ID table lookup
package require Tcl 8.6
package provide gmidlookup 1.0

namespace eval gmid {
    variable required {L_um vgs_V id_per_w_A_um gm_id_per_V gm_gds vsb_V}
}

# Check that a field is a finite number
proc gmid::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Read a table written by characterise.tcl
proc gmid::read {path} {
    variable required
    if {![file isfile $path] || ![file readable $path]} {
        error "gm/ID table not found: $path"
    }
    set in [open $path]
    set lines [split [::read $in] \n]
    close $in

    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $columns] == 0} {
        error "$path: no header line"
    }
    set index {}
    foreach name $columns {
        if {[dict exists $index $name]} {
            error "$path: column $name appears twice"
        }
        dict set index $name [dict size $index]
    }
    foreach name $required {
        if {![dict exists $index $name]} {
            error "$path: missing column $name"
        }
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: expected [llength $columns] fields, found [llength $fields]"
        }
        foreach value $fields name $columns {
            if {![finite $value]} {
                error "$path line $number: bad value '$value' in column $name"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    return [dict create path $path columns $columns index $index rows $rows]
}

# Return the position of a column
proc gmid::column {table name} {
    if {![dict exists $table index $name]} {
        error "[dict get $table path]: missing column $name"
    }
    dict get $table index $name
}

# Return the rows of one length and body bias, in VGS order
proc gmid::curve {table length vsb} {
    set lcol [column $table L_um]
    set bcol [column $table vsb_V]
    set rows {}
    set lengths {}
    foreach row [dict get $table rows] {
        set rowlength [lindex $row $lcol]
        if {$rowlength ni $lengths} {
            lappend lengths $rowlength
        }
        if {abs($rowlength - $length) < 1e-9 && abs([lindex $row $bcol] - $vsb) < 1e-9} {
            lappend rows $row
        }
    }
    if {[llength $rows] < 2} {
        error "[dict get $table path]: no curve for L = $length um, VSB = $vsb V (lengths: [join $lengths {, }])"
    }
    lsort -real -index [column $table vgs_V] $rows
}

# Interpolate y at x on the monotonic run at the end of two lists
#
# Only the run over which x is strictly monotonic up to the top of the VGS
# sweep is used. The kit's 5 V devices show a gm/ID hump just below
# threshold, and a lookup by gm/ID must not land on its weak-inversion side.
proc gmid::interpolate {xs ys x {label x}} {
    set last [expr {[llength $xs] - 1}]
    if {$last < 1 || [llength $ys] != [llength $xs]} {
        error "$label: need two or more points of equal count"
    }

    # Find the run
    set direction [expr {[lindex $xs $last] - [lindex $xs $last-1]}]
    if {$direction == 0} {
        error "$label: flat at the top of the sweep"
    }
    set first [expr {$last - 1}]
    while {$first > 0 && ([lindex $xs $first] - [lindex $xs $first-1]) * $direction > 0} {
        incr first -1
    }
    set low [lindex $xs $first]
    set high [lindex $xs $last]
    if {$direction < 0} {
        lassign [list $high $low] low high
    }
    if {$x < $low || $x > $high} {
        error "$label = $x is outside $low to $high"
    }

    # Interpolate inside the run
    for {set i $first} {$i < $last} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        if {($x - $x0) * ($x - $x1) <= 0} {
            set y0 [lindex $ys $i]
            return [expr {$y0 + ($x - $x0) / double($x1 - $x0) * ([lindex $ys $i+1] - $y0)}]
        }
    }
    error "$label: no interval holds $x"
}

# Look up one column against another at L and VSB
proc gmid::lookup {table length vsb xname x yname} {
    set xcol [column $table $xname]
    set ycol [column $table $yname]
    set xs {}
    set ys {}
    foreach row [curve $table $length $vsb] {
        lappend xs [lindex $row $xcol]
        lappend ys [lindex $row $ycol]
    }
    interpolate $xs $ys $x "[dict get $table path] (L = $length um, VSB = $vsb V): $xname"
}

# Pick the lowest (or highest) value of a lookup across tables
#
# Tables is a dict of name and table. The result is the name and the value.
proc gmid::worst {tables length vsb xname x yname {pick min}} {
    if {$pick ni {min max}} {
        error "pick must be min or max, not $pick"
    }
    if {[dict size $tables] == 0} {
        error "no tables to compare"
    }
    set best {}
    dict for {name table} $tables {
        set value [lookup $table $length $vsb $xname $x $yname]
        if {$best eq "" || ($pick eq "min" && $value < [lindex $best 1]) ||
                ($pick eq "max" && $value > [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

# Read the tables of one device for every corner and temperature
proc gmid::load {dir device corners temperatures} {
    set tables {}
    foreach corner $corners {
        foreach temperature $temperatures {
            dict set tables "$corner $temperature" \
                [read [file join $dir ${device}_${corner}_$temperature.tsv]]
        }
    }
    return $tables
}
