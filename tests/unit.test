# Leaf unit benches at the typical corner
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Run a unit bench through the sweep script and return its figures
proc unit {deck point} {
    set output [exec [info nameofexecutable] [file join $::root bench unit sweep.tcl] \
        [file join $::root bench unit $deck] $point 2>@1]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline {([a-z_]+)=(\S+)} $output] {
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "no figures from $deck: $output"
    }
    return $figures
}

test supervisor-tt {thresholds, hold with IREF absent, late IREF} -body {
    set figures [unit supervisor.sp tt:27:5.0]
    list [expr {[dict get $figures vcc_rise_v] > 2.5 && [dict get $figures vcc_rise_v] < 4.2}] \
        [expr {[dict get $figures hysteresis_v] > 0.1}] [dict get $figures no_iref_low] \
        [dict get $figures off_low] [dict get $figures late_iref_ok] [expr {[dict get $figures icc_ua] < 2}]
} -result {1 1 1 1 1 1}

test control-tt {truth table and EN_B ahead of EN_H} -body {
    set figures [unit control.sp tt:27:5.0]
    list [dict get $figures truth_ok] [dict get $figures order_ok] [expr {[dict get $figures ron_a_ohm] < 3000}]
} -result {1 1 1}

test inputs-tt {EN and select thresholds between a third and two thirds of VCC} -body {
    set figures [unit inputs.sp tt:27:5.0]
    list [expr {[dict get $figures en_threshold_v] > 5.0 / 3 && [dict get $figures en_threshold_v] < 10.0 / 3}] \
        [expr {[dict get $figures sel_threshold_v] > 5.0 / 3 && [dict get $figures sel_threshold_v] < 10.0 / 3}]
} -result {1 1}

test brownout-tt {falling thresholds, hysteresis, tap pulses, disabled flags, delay and currents} -body {
    set figures [unit brownout.sp tt:27:5.0]
    set checks {}
    foreach channel {a b} threshold {1.705 1.62} {
        set hysteresis [dict get $figures hysteresis_${channel}_v]
        lappend checks [expr {abs([dict get $figures fall_${channel}_v] - $threshold) <= 0.015}] \
            [expr {$hysteresis >= 0.010 && $hysteresis <= 0.040}] [dict get $figures glitch_${channel}_ok] \
            [expr {[dict get $figures delay_${channel}_us] <= 2}]
    }
    lappend checks [dict get $figures off_ok] [dict get $figures enable_ok] [expr {[dict get $figures icc_ua] <= 1.6}] \
        [expr {[dict get $figures icc_flagged_ua] <= 4}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test unit-bad-point {a malformed corner point fails} -body {
    unit supervisor.sp tt:27
} -returnCodes error -match glob -result *

test unit-bad-seed {a mismatch seed that is not a whole number fails} -body {
    unit supervisor.sp tt_mm:27:5.0:first
} -returnCodes error -match glob -result {*is not PROCESS:TEMP:VDD*}

cleanupTests
