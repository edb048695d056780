# Bench measures on known signals
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $here measure.tcl]

proc bench {name} {
    return [file join $::root bench $name.sp]
}
proc case {name} {
    return [file join $::here cases $name.sp]
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Loop gain of three real poles, for the known answers
proc loop_gain {frequency} {
    set real 1000.0
    set imaginary 0.0
    foreach pole {100.0 200e3 2e6} {
        set a 1.0
        set b [expr {$frequency / $pole}]
        set denominator [expr {$a * $a + $b * $b}]
        set newreal [expr {($real * $a + $imaginary * $b) / $denominator}]
        set imaginary [expr {($imaginary * $a - $real * $b) / $denominator}]
        set real $newreal
    }
    return [list $real $imaginary]
}
proc loop_phase {frequency} {
    set phase 0.0
    foreach pole {100.0 200e3 2e6} {
        set phase [expr {$phase - atan($frequency / $pole) * 180 / acos(-1)}]
    }
    return $phase
}
proc bisect {function target low high} {
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[$function $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}
proc loop_db {frequency} {
    lassign [loop_gain $frequency] real imaginary
    expr {20 * log10(hypot($real, $imaginary))}
}

test regulator-start {worst error taken from the start window} -body {
    set figures [measure::run [bench regulator] [case measure_regulator_start]]
    list [near [measure::figure $figures error_mv] 40 0.05] [near [measure::figure $figures peak_v] 1.92 1e-4] \
        [near [measure::figure $figures iref_ua] 1.02 1e-4]
} -result {1 1 1}

test regulator-full {worst error taken from the full-load window, below the setpoint} -body {
    set figures [measure::run [bench regulator] [case measure_regulator_full]]
    list [near [measure::figure $figures error_mv] 40 0.05] [near [measure::figure $figures peak_v] 1.93 1e-4] \
        [near [measure::figure $figures iref_ua] 0.98 1e-4]
} -result {1 1 1}

test regulator-flags {select glitches and the disable read as fractions of VCC} -body {
    set start [measure::run [bench regulator] [case measure_regulator_start]]
    set full [measure::run [bench regulator] [case measure_regulator_full]]
    list [near [measure::figure $start select_flag] 0.04 1e-5] [near [measure::figure $start disabled_flag] 1 1e-5] \
        [near [measure::figure $full select_flag] 0 1e-5] [near [measure::figure $full disabled_flag] 0.8 1e-5]
} -result {1 1 1 1}

test regulator-no-output {a missing output node fails} -body {
    measure::run [bench regulator] [case measure_regulator_no_output]
} -returnCodes error -match glob -result *

test regulation {window, spread and tail node over the supply and load grid} -body {
    set figures [measure::run [bench regulation] [case measure_regulation]]
    # lowest at 4.5 V and 5 mA, highest at 5.5 V and 0.1 mA
    list [near [measure::figure $figures vout_min_v] 1.788 1e-5] [near [measure::figure $figures vout_max_v] 1.8018 1e-5] \
        [near [measure::figure $figures line_load_mv] 13.8 0.01] [near [measure::figure $figures tail_v] 0.195 1e-4] \
        [expr {[measure::figure $figures enabled] == 1}]
} -result {1 1 1 1 1}

test regulation-held {a point held off clears the enabled figure} -body {
    set figures [measure::run [bench regulation] [case measure_regulation_held]]
    expr {[measure::figure $figures enabled] == 0}
} -result 1

test regulation-clamped {a point with the release clamp on clears the enabled figure} -body {
    set figures [measure::run [bench regulation] [case measure_regulation_clamped]]
    expr {[measure::figure $figures enabled] == 0}
} -result 1

test regulation-negative {a point below 0 V is the lowest output, not merged with the point before it} -body {
    set figures [measure::run [bench regulation] [case measure_regulation_negative]]
    list [near [measure::figure $figures vout_min_v] -0.01 1e-6] [near [measure::figure $figures vout_max_v] 1.8 1e-6]
} -result {1 1}

test load-step {undershoot from the light-load level and the release peak} -body {
    set figures [measure::run [bench load_step] [case measure_load_step]]
    list [near [measure::figure $figures undershoot_mv] 60 0.05] [near [measure::figure $figures peak_v] 1.88 1e-4]
} -result {1 1}

test startup-late-enable {settle time counted from the late EN edge} -body {
    set figures [measure::run [bench startup] [case measure_startup]]
    # 95 % of 1.8 V is reached 190 us after EN rises at 150 us
    list [near [measure::figure $figures settle_us] 190 0.2] [near [measure::figure $figures peak_v] 1.9 1e-3] \
        [near [measure::figure $figures no_bias_v] 0.05 1e-4]
} -result {1 1 1}

test startup-flags {flags held until 1.6 V, cleared after the window, and a late blip} -body {
    set figures [measure::run [bench startup] [case measure_startup]]
    # the late-EN flags fall 1.11 us after VOUT passes 1.71 V; BO_B's blip is 0.5 V at VCC 5 V
    list [near [measure::figure $figures bo_held_min] 0.9995 1e-4] [near [measure::figure $figures bo_clear_us] 1.11 0.05] \
        [near [measure::figure $figures bo_settled_max] 0.1 1e-3]
} -result {1 1 1}

test load-step-flags {BO_A follows the dip, BO_B stays low} -body {
    set figures [measure::run [bench load_step] [case measure_load_step]]
    list [near [measure::figure $figures bo_a_flag] 1 1e-5] [near [measure::figure $figures bo_b_flag] 0 1e-5]
} -result {1 1}

test brownout {thresholds and hysteresis read at VOUT, and the slower step response} -body {
    set figures [measure::run [bench brownout] [case measure_brownout]]
    list [near [measure::figure $figures fall_a_v] 1.708 2e-4] [near [measure::figure $figures threshold_error_mv] 3 0.2] \
        [near [measure::figure $figures hysteresis_min_mv] 25 0.2] [near [measure::figure $figures hysteresis_max_mv] 27 0.2] \
        [near [measure::figure $figures response_us] 1.5 0.05]
} -result {1 1 1 1 1}

test startup-late-bias {settle time counted from the ramp start when IREF is late} -body {
    set figures [measure::run [bench startup] [case measure_startup_bias]]
    # 150 us of waiting, then 95 us of ramp
    list [near [measure::figure $figures settle_us] 245 0.2] [near [measure::figure $figures no_bias_v] 0.2 1e-4]
} -result {1 1}

test quiescent {supply and reference currents are added} -body {
    set figures [measure::run [bench quiescent] [case measure_quiescent]]
    list [near [measure::figure $figures iq_ua] 45 1e-3] [near [measure::figure $figures shutdown_ua] 0.35 1e-4] \
        [near [measure::figure $figures vout_off_v] 0.01 1e-5] \
        [near [measure::figure $figures loaded_supply_ua] 152 1e-3] [near [measure::figure $figures load_full_ma] 5 1e-4]
} -result {1 1 1 1 1}

test supply-rejection {rejection read at 1 kHz and 100 kHz} -body {
    set figures [measure::run [bench supply_rejection] [case measure_supply_rejection]]
    set expected {}
    foreach frequency {1e3 1e5} {
        set omega [expr {2 * acos(-1) * $frequency * 99e3 * 160.77e-12}]
        # H = Rb (1 + jwRtC) / (Rb (1 + jwRtC) + Rt)
        set numerator [expr {hypot(1e3, 1e3 * $omega)}]
        set denominator [expr {hypot(1e3 + 99e3, 1e3 * $omega)}]
        lappend expected [expr {-20 * log10($numerator / $denominator)}]
    }
    list [near [measure::figure $figures psr_1k_db] [lindex $expected 0] 0.05] \
        [near [measure::figure $figures psr_100k_db] [lindex $expected 1] 0.05] [expr {[measure::figure $figures enabled] == 1}]
} -result {1 1 1}

test loop {phase and gain margins of three known poles} -body {
    set figures [measure::run [bench loop] [case measure_loop]]
    set unity [bisect loop_db 0 1e3 1e7]
    set margin [expr {180 + [loop_phase $unity]}]
    set crossing [bisect loop_phase -180 1e3 1e8]
    set gain [expr {-[loop_db $crossing]}]
    list [near [measure::figure $figures phase_margin_deg] $margin 0.3] \
        [near [measure::figure $figures gain_margin_db] $gain 0.2] [expr {[measure::figure $figures enabled] == 1}]
} -result {1 1 1}

test loop-clamped {an operating point with the release clamp on clears the enabled figure} -body {
    set figures [measure::run [bench loop] [case measure_loop_clamped]]
    expr {[measure::figure $figures enabled] == 0}
} -result 1

test line-step {window from the 10 us cases, deviation from the 1 us cases, lowest and highest in both orders} -body {
    set figures [measure::run [bench line_step] [case measure_line_step]]
    list [near [measure::figure $figures vout_min_v] 1.75 1e-4] [near [measure::figure $figures vout_max_v] 1.86 1e-4] \
        [near [measure::figure $figures fast_min_v] 1.2 1e-4] [near [measure::figure $figures fast_max_v] 2.4 1e-4] \
        [expr {[measure::figure $figures enabled] == 1}]
} -result {1 1 1 1 1}

test line-step-dropped {a hold-off during a fast step clears the enabled figure} -body {
    set figures [measure::run [bench line_step] [case measure_line_step_dropped]]
    expr {[measure::figure $figures enabled] == 0}
} -result 1

test short {settled current, ripple, later peak, recovery and release peak} -body {
    set figures [measure::run [bench short] [case measure_short]]
    # the spike inside the first microsecond is left out of the later peak
    list [near [measure::figure $figures short_ma] 15.05 0.01] [near [measure::figure $figures short_ripple_ma] 0.2 1e-3] \
        [near [measure::figure $figures short_spike_ma] 90 1e-3] [near [measure::figure $figures short_peak_ma] 16 1e-3] \
        [near [measure::figure $figures recovery_us] 3.857 0.06] [near [measure::figure $figures release_peak_v] 1.92 1e-4]
} -result {1 1 1 1 1 1}

test short-held {an output that never returns to the window counts the whole run after the release} -body {
    set figures [measure::run [bench short] [case measure_short_held]]
    near [measure::figure $figures recovery_us] 100 0.06
} -result 1

test missing-bench {a missing bench fails} -body {
    measure::run [file join $root bench nokit.sp] [case measure_quiescent]
} -returnCodes error -match glob -result *

test missing-stimulus {a missing stimulus fails} -body {
    measure::run [bench quiescent] [file join $here cases nothing.sp]
} -returnCodes error -match glob -result *

cleanupTests
