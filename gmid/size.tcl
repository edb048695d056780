# Amplifier, bias and pass sizes from the gm/ID tables
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] lookup.tcl]

set corners {tt ss ff}
set temperatures {-55 27 125}
set finger 10
set report_cases {{tt 27} {ss -55} {ss 125} {ff 125}}

# Block targets: device, L, VSB, current, corner and gm/ID of the target
set blocks {
    pair {device nfet length 2 vsb 0.3 current 8e-6 corner {tt 27} target 18 count 8}
    load {device pfet length 4 vsb 0 current 8e-6 corner {tt 27} target 9}
    bias {device nfet length 4 vsb 0 current 1e-6 corner {ss -55} target 22}
}
set bias_gmid_min 20
set bias_vdsat_max 0.08

# Round a width to fingers near the characterised one, of a whole half
# micrometre, or to a given count of quarter-micrometre fingers
proc fingers {width {count 0}} {
    global finger
    if {$count == 0} {
        set count [expr {max(1, round($width / $finger))}]
        set each [expr {max(0.5, round(2.0 * $width / $count) / 2.0)}]
    } else {
        set each [expr {max(0.5, round(4.0 * $width / $count) / 4.0)}]
    }
    list [expr {$count * $each}] $count
}

# Size one block and return its operating point
proc size {tables spec} {
    dict with spec {}
    set table [dict get $tables $device $corner]
    set density [gmid::lookup $table $length $vsb gm_id_per_V $target id_per_w_A_um]
    lassign [fingers [expr {$current / $density}] [expr {[info exists count] ? $count : 0}]] width count
    set density [expr {$current / $width}]
    set gmid [gmid::lookup $table $length $vsb id_per_w_A_um $density gm_id_per_V]
    return [dict merge $spec [dict create width $width fingers $count density $density gmid $gmid]]
}

# Return a value of a sized block at one corner
proc at {tables block case column} {
    set table [dict get $tables [dict get $block device] $case]
    gmid::lookup $table [dict get $block length] [dict get $block vsb] \
        id_per_w_A_um [dict get $block density] $column
}

# Return the lowest or highest value of a sized block over every corner
proc worst {tables block column pick} {
    gmid::worst [dict get $tables [dict get $block device]] [dict get $block length] \
        [dict get $block vsb] id_per_w_A_um [dict get $block density] $column $pick
}

if {[catch {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh size.tcl OUTDIR"
        exit 2
    }
    set outdir [lindex $argv 0]

    # Read the tables and the pass device results
    puts "size: reading tables from $outdir"
    set tables {}
    foreach device {nfet pfet} {
        dict set tables $device [gmid::load $outdir $device $corners $temperatures]
    }
    set path [file join $outdir pass.tsv]
    if {![file readable $path]} {
        error "pass device results not found: $path (run pass_sweep.tcl first)"
    }
    set in [open $path]
    set pass {}
    foreach line [lrange [split [string trim [read $in]] \n] 1 end] {
        if {[llength $line] != 2 || ![gmid::finite [lindex $line 1]]} {
            error "$path: bad line '$line'"
        }
        dict set pass {*}$line
    }
    close $in
    foreach key {W_um nf L_um vsg_5mA_ss_125_V gm_ss_125_5mA_S} {
        if {![dict exists $pass $key]} {
            error "$path: missing $key"
        }
    }

    # Size the blocks
    set sized {}
    dict for {name spec} $blocks {
        dict set sized $name [size $tables $spec]
    }

    # Summarise the proposed sizes
    set lines {}
    lappend lines "Proposed sizes, W = nf x finger width"
    lappend lines ""
    set format "%-6s %-5s %-8s %-4s %-6s %-8s %-14s %-12s %s"
    lappend lines [format $format block device W_um nf L_um I_uA id_per_w_A_um gm_id_per_V at]
    dict for {name block} $sized {
        dict with block {}
        lappend lines [format $format $name $device [format %g $width] $fingers [format %g $length] \
            [format %g [expr {$current * 1e6}]] [format %.3e $density] [format %.2f $gmid] \
            "$corner C, VSB $vsb V"]
    }
    set pass_density [expr {5e-3 / [dict get $pass W_um]}]
    set pass_gmid [expr {[dict get $pass gm_ss_125_5mA_S] / 5e-3}]
    lappend lines [format $format pass pfet [dict get $pass W_um] [dict get $pass nf] [dict get $pass L_um] \
        5000 [format %.3e $pass_density] [format %.2f $pass_gmid] \
        "ss 125 C, VSG [format %.3f [dict get $pass vsg_5mA_ss_125_V]] V"]

    # Report the pair and the load over corners
    foreach name {pair load} {
        set block [dict get $sized $name]
        set current [dict get $block current]
        lappend lines "" "[string totitle $name], gm at [format %g [expr {$current * 1e6}]] uA" ""
        lappend lines [format "%-8s %-12s %-8s %s" case gm_id_per_V gm_uS vgs_V]
        foreach case $report_cases {
            set gmid [at $tables $block $case gm_id_per_V]
            lappend lines [format "%-8s %-12.2f %-8.1f %.3f" $case $gmid [expr {$gmid * $current * 1e6}] \
                [at $tables $block $case vgs_V]]
        }
        lassign [worst $tables $block gm_id_per_V min] case gmid
        lappend lines [format "Lowest gm/ID over every corner: %.2f at %s C" $gmid $case]
    }

    # Report the bias unit over every corner
    set bias [dict get $sized bias]
    lappend lines "" "Bias unit at 1 uA (tail of 16 units at the same density)" ""
    lappend lines [format "%-8s %-8s %-12s %s" case vgs_V gm_id_per_V vdsat_V]
    foreach corner $corners {
        foreach temperature $temperatures {
            set case [list $corner $temperature]
            lappend lines [format "%-8s %-8.3f %-12.2f %.3f" $case [at $tables $bias $case vgs_V] \
                [at $tables $bias $case gm_id_per_V] [at $tables $bias $case vdsat_V]]
        }
    }
    lassign [worst $tables $bias vdsat_V max] case vdsat
    lappend lines [format "Highest VDSAT over every corner: %.3f V at %s C" $vdsat $case]
    set cold_gmid [at $tables $bias {ss -55} gm_id_per_V]
    set cold_vdsat [at $tables $bias {ss -55} vdsat_V]
    set bias_ok [expr {$cold_gmid >= $bias_gmid_min && $cold_vdsat <= $bias_vdsat_max}]
    lappend lines [format "Tail at ss -55 C: gm/ID %.2f (at least %g), VDSAT %.3f V (at most %g V): %s" \
        $cold_gmid $bias_gmid_min $cold_vdsat $bias_vdsat_max [expr {$bias_ok ? "met" : "NOT MET"}]]

    # Report the pass device
    lappend lines "" "Pass device, gm at 0.11 mA" ""
    lappend lines [format "%-8s %s" case gm_mS]
    foreach case {{tt 27} {ss 125} {ff 125}} {
        set key gm_[join $case _]_0.11mA_S
        if {![dict exists $pass $key]} {
            error "$path: missing $key"
        }
        lappend lines [format "%-8s %.3f" $case [expr {[dict get $pass $key] * 1e3}]]
    }

    # Write the report
    set out [open [file join $outdir sizing.txt] w]
    puts $out [join $lines \n]
    close $out
    puts [join $lines \n]
    puts "size: wrote [file join $outdir sizing.txt]"
    if {!$bias_ok} {
        puts stderr "size: the bias unit misses its saturation limit at ss -55 C"
        exit 1
    }
} message]} {
    puts stderr "size: $message"
    exit 1
}
