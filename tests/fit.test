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

cleanupTests
