# Model fit procedures
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fitlib.tcl]
set ut 0.025852

proc case {name} {
    file join $::root tests cases $name
}

# Points of a known law, from weak to strong inversion
proc law {is vt n} {
    set voltages {}
    set currents {}
    for {set v 0.4} {$v <= 2.0} {set v [expr {$v + 0.05}]} {
        lappend voltages $v
        lappend currents [expr {$is * [ekv [expr {$v - $vt}] $n]}]
    }
    list $voltages $currents
}

test ekv-1 {weak inversion falls by a decade per n Ut ln 10} -body {
    set ratio [expr {[ekv -0.6 1.5] / [ekv [expr {-0.6 - 1.5 * $ut * log(10)}] 1.5]}]
    expr {abs($ratio - 10.0) < 0.05}
} -result 1

test ekv-2 {strong inversion grows as the square of the overdrive} -body {
    set ratio [expr {[ekv 2.0 1.5] / [ekv 1.0 1.5]}]
    expr {abs($ratio - 4.0) < 0.2}
} -result 1

test fit-1 {a known law is found again} -body {
    lassign [law 3e-4 0.9 1.7] voltages currents
    lassign [fit_ekv $voltages $currents {0.5 1.0} {1.3 2.5}] is vt n
    list [expr {abs($is / 3e-4 - 1) < 0.02}] [expr {abs($vt - 0.9) < 0.006}] [expr {abs($n - 1.7) < 0.011}]
} -result {1 1 1}

test fit-2 {a second law with the threshold and slope the other way round} -body {
    lassign [law 1e-5 1.1 1.4] voltages currents
    lassign [fit_ekv $voltages $currents {0.5 1.0} {1.3 2.5}] is vt n
    list [expr {abs($vt - 1.1) < 0.006}] [expr {abs($n - 1.4) < 0.011}]
} -result {1 1}

test within-1 {current of the wrong sign and outside the range is dropped} -body {
    within {0.3 0.5 1.0 1.5 2.0} {-4e-4 -1e-9 1e-6 1e-3 3e-2} 1e-6 2e-2
} -result {{1.0 1.5} {1e-6 1e-3}}

test columns-1 {a wrdata table is read into columns} -body {
    dict get [columns [case fit_columns.dat]] 1
} -result {2.0e-06 4.0e-06}

test columns-2 {a value that is no number fails} -body {
    columns [case fit_garbled.dat]
} -returnCodes error -match glob -result {*bad number 'nan'}

test columns-3 {a missing table fails} -body {
    columns [case fit_absent.dat]
} -returnCodes error -match glob -result {*no such file*}

test figure-1 {a figure that was not printed fails} -body {
    figure {vout 1.8} iq
} -returnCodes error -result {no figure iq was printed}

test figure-2 {a figure that is no number fails} -body {
    figure {vout 1.8.0} vout
} -returnCodes error -result {figure vout is no number: '1.8.0'}

test printed-1 {the figures of a bias log are read} -body {
    printed [case fit_bias.txt]
} -result {ntail 1.568266e+01 nbleed 1.516939e+01 ndetect 4.068157e+00}

test tail-1 {the tail current is the tail units' share of the bias deck's reference current} -body {
    set tail [tail_current [printed [case fit_bias.txt]] 1e-6]
    expr {abs($tail / 15.68266e-6 - 1.0) < 1e-9}
} -result 1

test tail-2 {the transconductance is normalised by the whole tail current} -body {
    set tail [tail_current [printed [case fit_bias.txt]] 1e-6]
    expr {abs([amp_gain 1.4072e-4 $tail] - 17.94594) < 1e-4}
} -result 1

test tail-3 {a garbled tail figure fails} -body {
    tail_current [printed [case fit_bias_garbled.txt]] 1e-6
} -returnCodes error -match glob -result {*fit_bias_garbled.txt: bad figure 'ntail = nan'}

test tail-4 {a missing tail figure fails} -body {
    tail_current [printed [case fit_bias_missing.txt]] 1e-6
} -returnCodes error -result {no figure ntail was printed}

test tail-5 {a tail figure far from the tail's 16 units fails} -body {
    tail_current {ntail 1.568266e-05} 1e-6
} -returnCodes error -match glob -result {*not near their 16 units}

test parameters-1 {the model's parameters are read from its source} -body {
    set names [declared [file join $root model niprail.va]]
    list [expr {"ntail" in $names}] [expr {"cgate_amp" in $names}] [expr {"loopbreak" in $names}]
} -result {1 1 1}

test parameters-2 {a parameter neither fitted nor listed is reported} -body {
    unaccounted {rdiv ntail rclamp ron_tap} {rdiv ntail} {rclamp}
} -result ron_tap

# Normalised gains 2 gm / itail of a pair with a known knee
proc pair_gain {gmi ispec tail} {
    expr {$gmi * 2.0 / (1 + sqrt(1 + 2 * $tail / $ispec))}
}

test knee-1 {the pair's weak-inversion gain and specific current are found again} -body {
    lassign [pair_knee [pair_gain 24 20e-6 16e-6] 16e-6 [pair_gain 24 20e-6 96e-6] 96e-6] gmi ispec
    list [expr {abs($gmi / 24 - 1) < 1e-3}] [expr {abs($ispec / 20e-6 - 1) < 1e-2}]
} -result {1 1}

test knee-2 {a knee twice as high is told apart} -body {
    lassign [pair_knee [pair_gain 24 40e-6 16e-6] 16e-6 [pair_gain 24 40e-6 96e-6] 96e-6] gmi ispec
    expr {abs($ispec / 20e-6 - 1) < 0.5}
} -result 0

test knee-3 {a gain that does not fall with the tail fails} -body {
    pair_knee 18 16e-6 18 96e-6
} -returnCodes error -match glob -result {gm per tail current does not fall*}

test knee-4 {a gain that is no number fails} -body {
    pair_knee 18 16e-6 nan 96e-6
} -returnCodes error -match glob -result {*not 'nan'}

test output-1 {output resistance and the voltage of zero current are read off a straight line} -body {
    set voltages {}
    set currents {}
    for {set index 0} {$index <= 40} {incr index} {
        set v [expr {3.0 + 0.01 * $index}]
        lappend voltages $v
        lappend currents [expr {(3.8 - $v) / 2e6}]
    }
    lassign [output_law $voltages $currents] ro rest
    list [expr {abs($ro / 2e6 - 1) < 1e-9}] [expr {abs($rest - 3.8) < 1e-9}]
} -result {1 1}

test output-2 {a flat output sweep fails} -body {
    output_law {1 2 3 4 5 6 7 8 9 10 11 12} {0 0 0 0 0 0 0 0 0 0 0 0}
} -returnCodes error -result {the output current does not move with the output voltage}

test crossing-1 {a rising curve is crossed by interpolation} -body {
    expr {abs([crossing {0.5 0.6 0.7} {1e-6 3e-6 9e-6} 6e-6] - 0.65) < 1e-12}
} -result 1

test crossing-2 {a level that is never reached fails} -body {
    crossing {0.5 0.6 0.7} {1e-6 3e-6 9e-6} 1e-3
} -returnCodes error -result {the curve never rises through 1e-3}

test value-1 {a value inside the curve is interpolated} -body {
    value_at {0.0 1.0 2.0} {10.0 20.0 40.0} 1.5
} -result 30.0

test value-2 {a value outside the curve fails} -body {
    value_at {0.0 1.0 2.0} {10.0 20.0 40.0} 2.5
} -returnCodes error -result {2.5 lies outside the curve}

test boost-1 {the tail boost's ratio at 5 mA and its slope are found again} -body {
    set table [columns [case fit_boost.dat]]
    lassign [boost_law [dict get $table 1] [dict get $table 2] 15.7e-6 20e-6 8e-3] ratio slope
    list [expr {abs($ratio / 0.015 - 1) < 1e-4}] [expr {abs($slope / -0.006 - 1) < 1e-4}]
} -result {1 1}

test boost-2 {pass currents twice too large are told apart} -body {
    set table [columns [case fit_boost.dat]]
    set doubled [lmap pass [dict get $table 2] {expr {2 * $pass}}]
    lassign [boost_law [dict get $table 1] $doubled 15.7e-6 20e-6 8e-3] ratio slope
    expr {abs($ratio / 0.015 - 1) < 0.2}
} -result 0

test boost-3 {a garbled boost sweep fails} -body {
    columns [case fit_boost_garbled.dat]
} -returnCodes error -match glob -result {*bad number 'nan'}

test boost-4 {too few points in the fitted range fail} -body {
    set table [columns [case fit_boost.dat]]
    boost_law [dict get $table 1] [dict get $table 2] 15.7e-6 1e-2 2e-2
} -returnCodes error -match glob -result {only * points of the pass sweep lie between*}

test boost-5 {sweeps of different length fail} -body {
    boost_law {1 2 3} {1 2} 0 0 5
} -returnCodes error -result {the tail and pass sweeps differ in length}

test slope-1 {the feed-forward's two time constants are found again} -body {
    set figures [printed [case fit_slope.txt]]
    lassign [slope_poles [figure $figures cff] [figure $figures g0] [figure $figures f90] [figure $figures re90]] input mirror
    list [expr {abs($input / 0.4e-6 - 1) < 1e-3}] [expr {abs($mirror / 0.13e-6 - 1) < 1e-3}]
} -result {1 1}

test slope-2 {a capacitance twice as large doubles the time constants' sum} -body {
    set figures [printed [case fit_slope.txt]]
    lassign [slope_poles [expr {2 * [figure $figures cff]}] [figure $figures g0] [figure $figures f90] [figure $figures re90]] input mirror
    expr {abs(($input + $mirror) / 0.53e-6 - 2) < 1e-3}
} -result 1

test slope-3 {a turning frequency that was not measured fails} -body {
    set figures [printed [case fit_slope_missing.txt]]
    slope_poles [figure $figures cff] [figure $figures g0] [figure $figures f90] [figure $figures re90]
} -returnCodes error -result {no figure f90 was printed}

test slope-4 {poles that cannot be real fail} -body {
    slope_poles 46.6e-12 0 1e6 1e-3
} -returnCodes error -result {the feed-forward's poles are complex}

test slope-5 {an admittance with no real part at the turn fails} -body {
    slope_poles 46.6e-12 1e-6 7e5 1e-7
} -returnCodes error -match glob -result {the admittance at * has no real part*}

test value-3 {SPICE values are read with their scale suffixes} -body {
    lmap {text value} {1.5p 1.5e-12 3.0fF 3e-15 20e-15 2e-14 2meg 2e6 4.7M 4.7e-3} {
        expr {abs([spice_value $text] / $value - 1) < 1e-12}
    }
} -result {1 1 1 1 1}

test value-4 {a value that is no number fails} -body {
    spice_value nan
} -returnCodes error -result {'nan' is no SPICE value}

test wiring-1 {every capacitor on a net is counted once, inside instances and on continuation lines} -body {
    set flat [spice_cell [case fit_wiring.spice] top]
    expr {abs([net_capacitance $flat GATE] / 1.530e-12 - 1) < 1e-9}
} -result 1

test wiring-2 {only the capacitance to the partner nets is counted when they are given} -body {
    set flat [spice_cell [case fit_wiring.spice] top]
    list [expr {abs([net_capacitance $flat gate {vout}] / 1.5e-12 - 1) < 1e-9}] \
        [expr {abs([net_capacitance $flat vout {gate vss}] / 1.6e-12 - 1) < 1e-9}]
} -result {1 1}

test wiring-3 {a net with no capacitor reads zero} -body {
    net_capacitance [spice_cell [case fit_wiring.spice] top] quiet
} -result 0.0

test wiring-4 {a net that the cell does not have fails} -body {
    net_capacitance [spice_cell [case fit_wiring.spice] top] tail
} -returnCodes error -result {no element of the cell touches net tail}

test wiring-5 {a missing netlist fails} -body {
    spice_cell [case fit_wiring_absent.spice] top
} -returnCodes error -match glob -result {*no such file*}

test wiring-6 {a capacitor whose value is no number fails} -body {
    spice_cell [case fit_wiring_garbled.spice] top
} -returnCodes error -match glob -result {*fit_wiring_garbled.spice:5: cannot read 'C2 GATE VSS nan'}

test wiring-7 {a subcircuit defined twice, differently, fails} -body {
    spice_cell [case fit_wiring_twice.spice] top
} -returnCodes error -match glob -result {*subcircuit top is defined twice, differently}

test wiring-8 {a cell that the netlist does not define fails} -body {
    spice_cell [case fit_wiring.spice] niprail_open
} -returnCodes error -result {the netlist defines no subcircuit niprail_open}

test wiring-9 {an instance of a subcircuit that was not read fails} -body {
    set cells [spice_cells [case fit_wiring.spice]]
    dict unset cells inner
    spice_flat $cells top
} -returnCodes error -result {xin in top is an instance of inner, which the netlist does not define}

test divider-1 {the chain is walked from the output through the instance, with its dummy left out} -body {
    chain [spice_cell [case fit_divider.spice] top] sky130_fd_pr__res_high_po_1p41 vout
} -result {vout 1.0 tap 0.6666666666666666 fb 0.3333333333333333 bot 0.0}

test divider-2 {the capacitance at the tap weighs each capacitor by its share of the delay} -body {
    set flat [spice_cell [case fit_divider.spice] top]
    set positions [chain $flat sky130_fd_pr__res_high_po_1p41 vout]
    expr {abs([tap_capacitance $flat $positions fb {vout_pass}] / 17.5e-15 - 1) < 1e-9}
} -result 1

test divider-3 {a capacitor to an output net off the chain, taken as one to ground, reads 22 fF} -body {
    set flat [spice_cell [case fit_divider.spice] top]
    set positions [chain $flat sky130_fd_pr__res_high_po_1p41 vout]
    expr {abs([tap_capacitance $flat $positions fb {}] / 22e-15 - 1) < 1e-9}
} -result 1

test divider-4 {a net with no chain of the model fails} -body {
    chain [spice_cell [case fit_divider.spice] top] sky130_fd_pr__res_high_po_1p41 en
} -returnCodes error -result {no chain of sky130_fd_pr__res_high_po_1p41 starts at net en}

test divider-5 {a tap off the divider fails} -body {
    set flat [spice_cell [case fit_divider.spice] top]
    tap_capacitance $flat [chain $flat sky130_fd_pr__res_high_po_1p41 vout] en {vout}
} -returnCodes error -result {net en is not on the divider}

test ports-1 {ports are wired to nets of their own names unless a net is given} -body {
    wired [spice_cells [case fit_wiring.spice]] TOP dut {vss 0 GATE drive}
} -result {xdut drive vout 0 top}

test ports-2 {a net for a port that the cell lacks fails} -body {
    wired [spice_cells [case fit_wiring.spice]] top dut {vss 0 taila tail}
} -returnCodes error -result {top has no port taila}

test ports-3 {a cell that the netlist does not define fails} -body {
    wired [spice_cells [case fit_wiring.spice]] niprail_brownout dut
} -returnCodes error -result {the netlist defines no subcircuit niprail_brownout}

test comparators-1 {trips, hysteresis, delays and currents are read from the brown-out logs} -body {
    set fit [comparator_fit [printed [case fit_brownout.txt]] 1.2 1e-6]
    set expected [dict create vos_bo_a -0.5e-3 vos_bo_b 1.0e-3 hys_bo_a 15.5e-3 hys_bo_b 17.0e-3 \
        tbo_set [expr {1.1e-6 / log(2)}] tbo_clear [expr {0.25e-6 / log(2)}] nbo_good 1.5 nbo_low 1.0]
    lmap key [lsort [dict keys $expected]] {
        expr {abs([dict get $fit $key] - [dict get $expected $key]) <= 1e-9 * abs([dict get $expected $key])}
    }
} -result {1 1 1 1 1 1 1 1}

test comparators-2 {the offsets are taken against the reference given} -body {
    set fit [comparator_fit [printed [case fit_brownout.txt]] 1.19 1e-6]
    expr {abs([dict get $fit vos_bo_a] - 9.5e-3) < 1e-12}
} -result 1

test comparators-3 {a garbled trip fails} -body {
    comparator_fit [printed [case fit_brownout_garbled.txt]] 1.2 1e-6
} -returnCodes error -match glob -result {*fit_brownout_garbled.txt: bad figure 'bo_rise_b = nan'}

test comparators-4 {a delay whose measure failed fails} -body {
    comparator_fit [printed [case fit_brownout_missing.txt]] 1.2 1e-6
} -returnCodes error -result {no figure bo_set_b was printed}

test comparators-5 {a rising trip below the falling one fails} -body {
    set figures [dict replace [printed [case fit_brownout.txt]] bo_rise_b 1.19]
    comparator_fit $figures 1.2 1e-6
} -returnCodes error -result {comparator B rises at 1.19 V, not above its fall at 1.201000e+00 V}

test comparators-6 {a trip far from the reference fails} -body {
    comparator_fit [printed [case fit_brownout.txt]] 1.8 1e-6
} -returnCodes error -match glob -result {comparator A falls at *, not near the reference 1.8 V}

test thresholds-1 {the larger difference is taken when comparator A differs more} -body {
    expr {abs([threshold_error {bo_fall_a_model 1.7050 bo_fall_a_transistor 1.7020 bo_fall_b_model 1.6200 bo_fall_b_transistor 1.6210}] - 3.0) < 1e-9}
} -result 1

test thresholds-2 {the larger difference is taken when comparator B differs more} -body {
    expr {abs([threshold_error {bo_fall_a_model 1.7050 bo_fall_a_transistor 1.7045 bo_fall_b_model 1.6200 bo_fall_b_transistor 1.6240}] - 4.0) < 1e-9}
} -result 1

test thresholds-3 {a missing transistor threshold fails} -body {
    threshold_error {bo_fall_a_model 1.7050 bo_fall_a_transistor 1.7045 bo_fall_b_model 1.6200}
} -returnCodes error -result {no figure bo_fall_b_transistor was printed}

test limit-1 {the limit's gain and threshold are found again, its flat top left out} -body {
    set table [columns [case fit_limit.dat]]
    lassign [limit_law [dict get $table 0] [dict get $table 1] 1e-4 1e-3] gain threshold
    list [expr {abs($gain / 0.1 - 1) < 1e-6}] [expr {abs($threshold / 11e-3 - 1) < 1e-6}]
} -result {1 1}

test limit-2 {pass currents twice too large double the threshold} -body {
    set table [columns [case fit_limit.dat]]
    set doubled [lmap pass [dict get $table 0] {expr {2 * $pass}}]
    lassign [limit_law $doubled [dict get $table 1] 1e-4 1e-3] gain threshold
    list [expr {abs($gain / 0.05 - 1) < 1e-6}] [expr {abs($threshold / 22e-3 - 1) < 1e-6}]
} -result {1 1}

test limit-3 {a leaf with no pull-up into GATE fails} -body {
    set table [columns [case fit_limit.dat]]
    limit_law [dict get $table 0] [lmap pass [dict get $table 0] {expr {0.0}}] 1e-4 1e-3
} -returnCodes error -result {only 0 points of the sweep pull GATE up by 1e-4 to 1e-3 A, so the leaf shows no current limit}

test limit-4 {a garbled pull-up sweep fails} -body {
    columns [case fit_limit_garbled.dat]
} -returnCodes error -match glob -result {*bad number 'nan'}

test limit-5 {sweeps of different length fail} -body {
    limit_law {1 2 3} {1 2} 0 5
} -returnCodes error -result {the pass and pull-up sweeps differ in length}

test limit-6 {a pull-up that falls as the pass current grows fails} -body {
    limit_law {1e-3 2e-3 3e-3 4e-3 5e-3} {5e-4 4e-4 3e-4 2e-4 1e-4} 1e-4 1e-3
} -returnCodes error -result {the pull-up into GATE does not grow with the pass current}

cleanupTests
