# Model sweeps
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid spice.tcl]
set spice::jobs 2
set osdi [file join $root build model niprail.osdi]

# corner, VCC (V), temperature (C)
set corners {
    tt      5.0 27
    ss_cold 4.5 -55
    ss_hot  4.5 125
    ff_hot  5.5 125
}

# Report progress and failures
proc say {message} {
    puts "[file rootname [file tail $::argv0]]: $message"
    flush stdout
}

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Write a raw table under build/sweeps, a header line and a row a point
proc write_raw {name header rows} {
    set path [file join $::root build sweeps $name]
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
    say "raw points written to $path"
}

# Read a corner's fitted parameters
proc read_fit {corner} {
    set path [file join $::root build model fit $corner.param]
    if {![file readable $path]} {
        error "$path is missing, run make fit"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set parameters {}
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: cannot read '$line'"
        }
        lappend parameters {*}$line
    }
    if {![llength $parameters]} {
        error "$path holds no parameters"
    }
    return $parameters
}

# Build a model card from a corner's fit, with any parameter overridden
proc model_card {name corner args} {
    set card ".model $name niprail"
    dict for {key value} [dict merge [read_fit $corner] $args] {
        append card " $key=$value"
    }
    return $card
}

# Write the sources, load and regulator of a closed-loop deck
proc regulator_lines {supply load} {
    return [join [list \
        "Vcc vcc 0 $supply" \
        "Vref vref_src 0 1.2" \
        "Rref vref_src vref 10k" \
        "Iref 0 iref 1u" \
        "Iload 0 load_set $load" \
        "Rload_set load_set 0 1" \
        "Bload vout 0 i = v(load_set) * tanh(max(v(vout), 0) / 0.1)" \
        "Cload vout 0 200p" \
        "Ctapa tap_a 0 0.5p" \
        "Ctapb tap_b 0 0.5p" \
        "N1 vcc 0 vout vref iref vcc vcc vcc tap_a tap_b bo_a bo_b regulator"] \n]
}

# Start a control block
proc control_lines {} {
    return [list .control "pre_osdi $::osdi" "set num_threads=1"]
}

# Run decks, two at a time, and return the names that ngspice failed on
proc run_decks {dir decks} {
    dict for {name text} $decks {
        spice::deck $dir $name $text
        file delete -force [file join $dir $name.txt]
    }
    if {[catch {spice::run $dir [dict keys $decks]} message]} {
        say $message
        return $spice::failures
    }
    return {}
}

# Measure the time-weighted mean and extremes of a waveform in a window
proc window_figures {times values from to} {
    set area 0.0
    set lowest Inf
    set highest -Inf
    set first {}
    set previous {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set lowest [expr {min($lowest, $value)}]
            set highest [expr {max($highest, $value)}]
            if {$previous eq {}} {
                set first $time
            } else {
                lassign $previous last_time last_value
                set area [expr {$area + 0.5 * ($value + $last_value) * ($time - $last_time)}]
            }
            set previous [list $time $value]
        }
    }
    if {$previous eq {} || [lindex $previous 0] == $first} {
        error "fewer than two samples between $from and $to s"
    }
    return [list [expr {$area / ([lindex $previous 0] - $first)}] $lowest $highest]
}

# Sweep temperature by supply at two loads, one deck a corner
proc sweep_regulation {} {
    set dir [file join $::root build sweeps regulation]
    spice::folder $dir
    set temperatures {}
    for {set temperature -55} {$temperature <= 125} {incr temperature 10} {
        lappend temperatures $temperature
    }
    set supplies {}
    for {set step 0} {$step <= 10} {incr step} {
        lappend supplies [format %.1f [expr {4.5 + 0.1 * $step}]]
    }
    set loads {0.1 5}

    # Write one op a point, clearing old vectors so that a failed op prints nothing
    set decks {}
    foreach {corner - -} $::corners {
        set lines [list "* niprail model regulation sweep, $corner fit" [model_card regulator $corner] \
            [regulator_lines 5.0 0.1m] {*}[control_lines] "set numdgt=9"]
        foreach temperature $temperatures {
            lappend lines "option temp=$temperature"
            foreach supply $supplies {
                lappend lines "alter vcc dc=$supply"
                foreach load $loads {
                    lappend lines "alter iload dc=${load}m" "destroy all" op \
                        "echo point $temperature $supply $load" "print v(vout)"
                }
            }
        }
        lappend lines .endc .end
        dict set decks $corner [join $lines \n]
    }
    say "regulation: [dict size $decks] corners, [llength $temperatures] temperatures, [llength $supplies] supplies, [llength $loads] loads"
    set broken [run_decks $dir $decks]

    # Read every point back, a missing value being a failed point
    set points {}
    set failures 0
    foreach corner [dict keys $decks] {
        set values {}
        set log [file join $dir $corner.log]
        if {[file readable $log]} {
            set channel [open $log]
            set point {}
            foreach line [split [read $channel] \n] {
                if {[regexp {^point (\S+) (\S+) (\S+)$} $line - temperature supply load]} {
                    set point [list $temperature $supply $load]
                } elseif {$point ne {} && [regexp {^v\(vout\) = (\S+)$} $line - value] && [string is double -strict $value]} {
                    dict set values $point $value
                    set point {}
                }
            }
            close $channel
        }
        set failed 0
        foreach temperature $temperatures {
            foreach supply $supplies {
                foreach load $loads {
                    set key [list $temperature $supply $load]
                    if {[dict exists $values $key]} {
                        lappend points [list $corner {*}$key [dict get $values $key]]
                    } else {
                        lappend points [list $corner {*}$key failed]
                        incr failed
                    }
                }
            }
        }
        if {$corner in $broken} {
            say "regulation: ngspice reported an error at $corner, see $log"
        }
        say "regulation: $corner read, $failed points failed"
        incr failures $failed
    }

    # Keep the raw points
    write_raw regulation.txt "corner temperature_c vcc_v load_ma vout_v" $points

    write_regulation_table $points $temperatures
    if {$failures || [llength $broken]} {
        fail "regulation: $failures points failed to converge"
    }
}

# Write the regulation table
proc write_regulation_table {points temperatures} {
    set date [exec date -u +%Y-%m-%d]
    set summary {}
    set details {}
    set verdicts {}
    foreach {corner supply_at temperature_at} $::corners {
        set rows [lsearch -all -inline -index 0 $points $corner]
        set good [lsearch -all -inline -not -index 4 $rows failed]
        set failed [expr {[llength $rows] - [llength $good]}]
        if {![llength $good]} {
            lappend summary [list $corner "not measured" - "not measured" - "not measured" - $failed "failed, no point converged"]
            continue
        }
        set low [lindex [lsort -real -index 4 $good] 0]
        set high [lindex [lsort -real -index 4 $good] end]

        # Take line plus load at each temperature where every point converged
        set worst {}
        set lines {}
        foreach temperature $temperatures {
            set all [lsearch -all -inline -index 1 $rows $temperature]
            set at [lsearch -all -inline -not -index 4 $all failed]
            set missing [expr {[llength $all] - [llength $at]}]
            if {![llength $at]} {
                lappend lines "| $temperature | none | none | none | $missing |"
                continue
            }
            set values [lsort -real [lmap row $at {lindex $row 4}]]
            set lowest [lindex $values 0]
            set highest [lindex $values end]
            if {$missing} {
                set spread "incomplete"
            } else {
                set spread [expr {1000 * ($highest - $lowest)}]
                if {$worst eq {} || $spread > [lindex $worst 0]} {
                    set worst [list $spread $temperature]
                }
                set spread [format %.2f $spread]
            }
            lappend lines "| $temperature | [format %.4f $lowest] | [format %.4f $highest] | $spread | $missing |"
        }

        # Judge against the window and 20 mV
        set missed {}
        if {[lindex $low 4] < 1.71} {
            lappend missed "below 1.71 V"
        }
        if {[lindex $high 4] > 1.89} {
            lappend missed "above 1.89 V"
        }
        if {$worst ne {} && [lindex $worst 0] > 20} {
            lappend missed "line plus load above 20 mV"
        }
        if {$failed} {
            set verdict "failed, $failed points did not converge"
        } elseif {[llength $missed]} {
            set verdict "missed, [join $missed {, }]"
        } else {
            set verdict met
        }
        if {$worst eq {}} {
            set spread "not measured"
            set where -
        } else {
            set spread [format %.2f [lindex $worst 0]]
            set where "[lindex $worst 1] C"
        }
        lappend summary [list $corner [format %.4f [lindex $low 4]] [where $low] \
            [format %.4f [lindex $high 4]] [where $high] $spread $where $failed $verdict]
        lappend details "### $corner fit ($supply_at V, $temperature_at C)" "" \
            "| Temperature (C) | Lowest VOUT (V) | Highest VOUT (V) | Line plus load (mV) | Failed points |" \
            "|---|---|---|---|---|" {*}$lines ""
        say "regulation: $corner lowest [format %.4f [lindex $low 4]] V, highest [format %.4f [lindex $high 4]] V, line plus load [expr {$worst eq {} ? $spread : "$spread mV"}], $verdict"
    }

    set path [file join $::root doc sweeps regulation.md]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Regulation sweep on the model

Generated by `model/sweep.tcl` with `make sweep-regulation` on $date. Do not edit it by hand.

The sweep solves the DC output of the Verilog-A model at every combination of
junction temperature (-55 to 125 C in 10 C steps), VCC (4.5 to 5.5 V in 0.1 V
steps) and load (0.1 and 5 mA), once with the fitted parameters of each corner.
Note that the model's temperature dependence comes only from kT/q, because each
corner's parameters are held at the values fitted at that corner's own
temperature. Away from that temperature the rows show how the model
extrapolates, not how the transistors behave. Line plus load regulation is the
spread of VOUT over supply and load at one temperature, and the worst
temperature is given. The output must stay within 1.71 to 1.89 V, and line plus
load regulation must be at most 20 mV. A point that did not converge is counted
as failed, and its corner fails. The raw points are in
`build/sweeps/regulation.txt`.

| Fit | Lowest VOUT (V) | Where | Highest VOUT (V) | Where | Worst line plus load (mV) | Where | Failed points | Verdict |
|---|---|---|---|---|---|---|---|---|"
    foreach row $summary {
        puts $channel "| [join $row { | }] |"
    }
    puts $channel ""
    puts $channel [join $details \n]
    close $channel
    say "regulation: table written to $path"
}

# Name the temperature, supply and load of a point
proc where {point} {
    lassign $point - temperature supply load
    return "$temperature C, $supply V, $load mA"
}

# Step the load at every corner, height and edge
proc sweep_load_step {} {
    set dir [file join $::root build sweeps load_step]
    spice::folder $dir
    set steps {1 2.5 5}
    set edges {1 3 10}

    # Step up at 50 us, release at 150 us, stop at 250 us
    set decks {}
    set cases {}
    foreach {corner supply temperature} $::corners {
        foreach step $steps {
            foreach edge $edges {
                set name ${corner}_[string map {. p} $step]ma_${edge}us
                set load "PWL(0 0.1m 50u 0.1m [expr {50 + $edge}]u ${step}m 150u ${step}m [expr {150 + $edge}]u 0.1m 250u 0.1m)"
                set lines [list "* niprail model load step, $corner fit, 0.1 to $step mA, $edge us edges" \
                    [model_card regulator $corner] [regulator_lines $supply $load] ".temp $temperature" \
                    {*}[control_lines] "tran 0.02u 250u 0 0.05u" \
                    "set wr_singlescale" "set wr_vecnames" "wrdata $name.txt v(vout) v(load_set)" .endc .end]
                dict set decks $name [join $lines \n]
                lappend cases [list $corner $step $edge $name]
            }
        }
    }
    say "load step: [dict size $decks] transients"
    set broken [run_decks $dir $decks]

    # Measure each waveform
    set results {}
    set failures 0
    foreach case $cases {
        lassign $case corner step edge name
        if {[catch {
            if {$name in $broken} {
                error "ngspice reported an error, see [file join $dir $name.log]"
            }
            lassign [spice::read_vectors [file join $dir $name.txt] 2 250e-6] times output -
            lassign [window_figures $times $output 40e-6 50e-6] light
            lassign [window_figures $times $output 50e-6 150e-6] - lowest
            lassign [window_figures $times $output 150e-6 250e-6] - - peak
        } message]} {
            say "load step: $name failed: $message"
            lappend results [list $corner $step $edge failed]
            incr failures
            continue
        }
        set undershoot [expr {1000 * ($light - $lowest)}]
        lappend results [list $corner $step $edge [format %.6f $light] [format %.6f $lowest] [format %.3f $undershoot] [format %.6f $peak]]
    }

    write_raw load_step.txt "corner step_ma edge_us light_v lowest_v undershoot_mv peak_v" $results

    write_load_step_table $results
    if {$failures || [llength $broken]} {
        fail "load step: $failures transients failed"
    }
}

# Write the load-step table
proc write_load_step_table {results} {
    set date [exec date -u +%Y-%m-%d]
    set summary {}
    set details {}
    foreach {corner supply temperature} $::corners {
        set rows [lsearch -all -inline -index 0 $results $corner]
        set good [lsearch -all -inline -not -index 3 $rows failed]
        set failed [expr {[llength $rows] - [llength $good]}]
        set lines {}
        foreach row $rows {
            lassign $row - step edge light lowest undershoot peak
            if {$light eq "failed"} {
                lappend lines "| $step | $edge | failed | failed | failed | failed |"
            } else {
                lappend lines "| $step | $edge | [format %.4f $light] | [format %.4f $lowest] | [format %.2f $undershoot] | [format %.4f $peak] |"
            }
        }
        if {![llength $good]} {
            lappend summary [list $corner "not measured" - "not measured" - $failed "failed, no transient ran"]
            continue
        }
        set deepest [lindex [lsort -real -index 5 $good] end]
        set highest [lindex [lsort -real -index 6 $good] end]
        set missed {}
        if {[lindex $deepest 5] > 150} {
            lappend missed "undershoot above 150 mV"
        }
        if {[lindex $highest 6] > 1.95} {
            lappend missed "peak above 1.95 V"
        }
        if {$failed} {
            set verdict "failed, $failed transients did not run"
        } elseif {[llength $missed]} {
            set verdict "missed, [join $missed {, }]"
        } else {
            set verdict met
        }
        lappend summary [list $corner [format %.2f [lindex $deepest 5]] "[lindex $deepest 1] mA, [lindex $deepest 2] us" \
            [format %.4f [lindex $highest 6]] "[lindex $highest 1] mA, [lindex $highest 2] us" $failed $verdict]
        lappend details "### $corner fit ($supply V, $temperature C)" "" \
            "| Step to (mA) | Edge (us) | Light-load level (V) | Lowest VOUT (V) | Undershoot (mV) | Peak on release (V) |" \
            "|---|---|---|---|---|---|" {*}$lines ""
        say "load step: $corner worst undershoot [format %.2f [lindex $deepest 5]] mV, peak [format %.4f [lindex $highest 6]] V, $verdict"
    }

    set path [file join $::root doc sweeps load_step.md]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Load-step sweep on the model

Generated by `model/sweep.tcl` with `make sweep-load-step` on $date. Do not edit it by hand.

Each transient runs the Verilog-A model with one corner's fitted parameters at
that corner's own VCC and temperature, into 200 pF. The load starts at 0.1 mA,
steps up to 1, 2.5 or 5 mA at 50 us with edges of 1, 3 or 10 us, and falls back
to 0.1 mA at 150 us with the same edge. Undershoot is the light-load level (the
mean VOUT from 40 to 50 us) less the lowest VOUT from 50 to 150 us, and must be
at most 150 mV. The peak on release is the highest VOUT from 150 to 250 us, and
must be at most 1.95 V. The specification's step has 10 us edges, and the
same limits are applied to the faster edges here. A transient that did not run
to its end is counted as
failed, and its corner fails. The figures are in `build/sweeps/load_step.txt`
and the waveforms in `build/sweeps/load_step/`.

| Fit | Worst undershoot (mV) | Where | Highest peak (V) | Where | Failed transients | Verdict |
|---|---|---|---|---|---|---|"
    foreach row $summary {
        puts $channel "| [join $row { | }] |"
    }
    puts $channel ""
    puts $channel [join $details \n]
    close $channel
    say "load step: table written to $path"
}

# Step the supply 4.5 to 5.5 V and back in 1 us at both loads, with and
# without the feed-forward
proc sweep_line_step {} {
    set dir [file join $::root build sweeps line_step]
    spice::folder $dir
    set supply "PWL(0 4.5 40u 4.5 41u 5.5 120u 5.5 121u 4.5 200u 4.5)"
    set decks {}
    set cases {}
    foreach {corner - temperature} $::corners {
        foreach load {0.1 5} {
            foreach variant {feed off} {
                set name ${corner}_[string map {. p} $load]ma_$variant
                set override [expr {$variant eq "off" ? {cff 0} : {}}]
                set lines [list "* niprail model supply edges, $corner fit, $load mA, feed-forward $variant" \
                    [model_card regulator $corner {*}$override] [regulator_lines $supply ${load}m] ".temp $temperature" \
                    {*}[control_lines] "tran 0.02u 200u 0 0.05u" \
                    "set wr_singlescale" "set wr_vecnames" "wrdata $name.txt v(vout) v(vcc)" .endc .end]
                dict set decks $name [join $lines \n]
                lappend cases [list $corner $load $variant $name]
            }
        }
    }
    say "supply edges: [dict size $decks] transients"
    set broken [run_decks $dir $decks]

    # Measure each waveform against its level before the first edge
    set results {}
    set failures 0
    foreach case $cases {
        lassign $case corner load variant name
        if {[catch {
            if {$name in $broken} {
                error "ngspice reported an error, see [file join $dir $name.log]"
            }
            lassign [spice::read_vectors [file join $dir $name.txt] 2 200e-6] times output -
            lassign [window_figures $times $output 30e-6 40e-6] level
            lassign [window_figures $times $output 40e-6 120e-6] - rise_low rise_high
            lassign [window_figures $times $output 120e-6 200e-6] - fall_low fall_high
        } message]} {
            say "supply edges: $name failed: $message"
            lappend results [list $corner $load $variant failed]
            incr failures
            continue
        }
        lappend results [list $corner $load $variant [format %.6f $level] \
            [format %.6f [expr {min($rise_low, $fall_low)}]] [format %.6f [expr {max($rise_high, $fall_high)}]]]
    }

    write_raw line_step.txt "corner load_ma feed_forward level_v lowest_v highest_v" $results
    write_line_step_table $results
    if {$failures || [llength $broken]} {
        fail "supply edges: $failures transients failed"
    }
}

# Write the supply-edge table
proc write_line_step_table {results} {
    set date [exec date -u +%Y-%m-%d]
    set rows {}
    foreach {corner - temperature} $::corners {
        foreach load {0.1 5} {
            set row [list "$corner ($temperature C)" $load]
            set verdict met
            foreach variant {feed off} {
                set found [lsearch -inline -exact -index 2 [lsearch -all -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $results $corner] $load] $variant]
                if {$found eq {} || [lindex $found 3] eq "failed"} {
                    lappend row failed failed failed
                    set verdict failed
                    continue
                }
                lassign $found - - - level lowest highest
                lappend row [format %.4f $level] [format %.4f $lowest] [format %.4f $highest]
                if {$variant eq "feed" && $verdict eq "met"} {
                    set missed {}
                    if {$lowest < 1.71} {
                        lappend missed "below 1.71 V"
                    }
                    if {$highest > 1.89} {
                        lappend missed "above 1.89 V"
                    }
                    if {$highest > 1.95} {
                        lappend missed "above 1.95 V"
                    }
                    if {[llength $missed]} {
                        set verdict "missed, [join $missed {, }]"
                    }
                }
            }
            lappend row $verdict
            lappend rows $row
            say "supply edges: $corner at $load mA, [lrange $row 2 end]"
        }
    }

    set path [file join $::root doc sweeps line_step.md]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Supply-edge sweep on the model

Generated by `model/sweep.tcl` with `make sweep-load-step` on $date. Do not edit it by hand.

Each transient runs the Verilog-A model with one corner's fitted parameters at
that corner's temperature, into 200 pF at 0.1 or 5 mA. VCC starts at 4.5 V,
rises to 5.5 V in 1 us at 40 us and falls back to 4.5 V in 1 us at 120 us.
The level is the mean VOUT from 30 to 40 us, and the lowest and highest VOUT
are taken from 40 to 200 us. Each case runs twice, once as fitted and once with
the feed-forward removed (`cff` = 0), which shows what the feed-forward holds
off. VOUT with the feed-forward must stay within 1.71 to 1.89 V and never
exceed 1.95 V. A transient that did not run to its end is counted as failed.
The figures are in `build/sweeps/line_step.txt` and the waveforms in
`build/sweeps/line_step/`.

| Fit | Load (mA) | Level (V) | Lowest (V) | Highest (V) | Level, no feed-forward (V) | Lowest, no feed-forward (V) | Highest, no feed-forward (V) | Verdict |
|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        puts $channel "| [join $row { | }] |"
    }
    close $channel
    say "supply edges: table written to $path"
}

# Run a sweep when called as a script
if {[file normalize $argv0] eq [file normalize [info script]]} {
    # The supply edges run with the load steps, because make has one transient sweep target
    set sweeps {regulation sweep_regulation load_step {sweep_load_step sweep_line_step} line_step sweep_line_step}
    if {[llength $argv] != 1 || ![dict exists $sweeps [lindex $argv 0]]} {
        puts stderr "usage: tclsh model/sweep.tcl regulation|load_step|line_step"
        exit 2
    }
    if {![file readable $osdi]} {
        fail "$osdi is missing, run make model"
    }
    foreach step [dict get $sweeps [lindex $argv 0]] {
        if {[catch {$step} message]} {
            fail $message
        }
    }
}
