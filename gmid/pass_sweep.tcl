# Pass device width sweep
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here lookup.tcl]

set model sky130_fd_pr__pfet_g5v0d10v5
set length 0.5
# 20 um fingers, 50 of them at 1000 um, as niprail_pass is drawn
set finger 20
set widths {200 400 600 800 1000 1200 1400 1600 1800 2000}
set drain 1.8
set load 5e-3
set vsg_design 1.3
set width_chosen 1000
set sweep "dc Vsweep 0 2.5 0.001"
set cases {{tt 27 5.0} {ss 125 4.5} {ff 125 5.5}}
set currents {25e-6 110e-6 5e-3}

# Return a deck of pass devices, one per width, on a common gate
proc deck_text {corner temperature vcc widths name probes} {
    global model length finger drain sweep
    set lines [list "* $model pass device, $corner, $temperature C, $vcc V" [spice::library $corner] \
        ".temp $temperature" "Vsource s 0 $vcc" "Vsweep s g 0"]
    set vectors {}
    set index 0
    foreach width $widths {
        incr index
        set fingers [expr {$width / $finger}]
        lappend lines "Vd$index d$index 0 $drain"
        lappend lines "x$index d$index g s s $model l=$length w=$width nf=$fingers [spice::junctions $width $fingers]"
        lappend vectors i(vd$index)
        foreach probe $probes {
            lappend vectors "@m.x$index.m$model\[$probe\]"
        }
    }
    lappend lines ".save [join $vectors]"
    lappend lines [spice::control $sweep [dict create ${name}_all.dat $vectors]]
    return [join $lines \n]
}

if {[catch {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh pass_sweep.tcl OUTDIR ?W_um?"
        exit 2
    }
    set outdir [lindex $argv 0]
    if {[llength $argv] == 2} {
        set width_chosen [lindex $argv 1]
    }
    if {![string is integer -strict $width_chosen] || $width_chosen <= 0 || $width_chosen % $finger} {
        error "pass width must be a whole number of $finger um fingers, not $width_chosen"
    }
    set fingers_chosen [expr {$width_chosen / $finger}]
    set rundir [file join $outdir decks]
    set started [clock milliseconds]
    spice::folder $rundir

    # Sweep the widths at ss, 125 C, 4.5 V
    puts "pass_sweep: width sweep at ss, 125 C"
    spice::deck $rundir pass_widths [deck_text ss 125 4.5 $widths pass_widths {}]
    spice::run $rundir pass_widths
    set vectors [lassign [spice::read_vectors [file join $rundir pass_widths_all.dat] [llength $widths] 2.5] vsg]
    set rows {}
    set at_design {}
    foreach width $widths current $vectors {
        set label "pass W = $width um: drain current"
        set vsg_load [gmid::interpolate $current $vsg $load $label]
        set id_design [gmid::interpolate $vsg $current $vsg_design "pass W = $width um: VSG"]
        lappend rows [list $width [expr {$width / $finger}] $vsg_load $id_design]
        lappend at_design $id_design
    }

    # Find the width for the load current at the design VSG
    set width_design [gmid::interpolate $at_design $widths $load "drain current at VSG = $vsg_design V"]
    puts [format "  W for %.0f mA at VSG = %.2f V: %.0f um, chosen %d um" [expr {$load * 1e3}] $vsg_design $width_design $width_chosen]

    # Simulate the chosen width at each case
    set names {}
    foreach case $cases {
        lassign $case corner temperature vcc
        set name pass_${corner}_$temperature
        spice::deck $rundir $name [deck_text $corner $temperature $vcc [list $width_chosen] $name {gm id}]
        lappend names $name
    }
    puts "pass_sweep: chosen width at [llength $cases] corners"
    spice::run $rundir $names

    # Read gm and VSG at each drain terminal current
    set points {}
    foreach case $cases name $names {
        lassign $case corner temperature vcc
        lassign [spice::read_vectors [file join $rundir ${name}_all.dat] 3 2.5] vsg current gm channel
        foreach target $currents {
            set label "$name: drain current"
            set gm_target [gmid::interpolate $current $gm $target $label]
            set vsg_target [gmid::interpolate $current $vsg $target $label]
            lappend points [list $corner $temperature $vcc $target $vsg_target $gm_target]
        }
        if {$corner eq "ff"} {
            set off_total [lindex $current 0]
            set off_channel [lindex $channel 0]
            set off_vcc $vcc
        }
        if {$corner eq "ss"} {
            set vsg_chosen [gmid::interpolate $current $vsg $load "$name: drain current"]
        }
    }

    # Write the report
    set lines {}
    lappend lines "Pass device $model, L = $length um, fingers of $finger um, drain at $drain V"
    lappend lines ""
    lappend lines "Width sweep at ss, 125 C, source and body at 4.5 V"
    lappend lines ""
    lappend lines [format "%-8s %-5s %-14s %-s" W_um nf vsg_5mA_V id_at_[string map {. p} $vsg_design]V_mA]
    foreach row $rows {
        lassign $row width fingers vsg_load id_design
        lappend lines [format "%-8d %-5d %-14.3f %-.3f" $width $fingers $vsg_load [expr {$id_design * 1e3}]]
    }
    lappend lines ""
    lappend lines [format "W for %.0f mA at VSG = %.2f V: %.0f um" [expr {$load * 1e3}] $vsg_design $width_design]
    lappend lines [format "Chosen W: %d um (nf = %d), VSG at %.0f mA at ss, 125 C: %.3f V" \
        $width_chosen $fingers_chosen [expr {$load * 1e3}] $vsg_chosen]
    lappend lines ""
    lappend lines "Chosen device, gm at the drain current"
    lappend lines ""
    lappend lines [format "%-7s %-7s %-6s %-8s %-8s %-8s %-s" corner temp_C vcc_V id_mA vsg_V gm_mS gm_id_per_V]
    foreach point $points {
        lassign $point corner temperature vcc target vsg_target gm_target
        lappend lines [format "%-7s %-7s %-6.1f %-8.3f %-8.3f %-8.3f %-.2f" $corner $temperature $vcc \
            [expr {$target * 1e3}] $vsg_target [expr {$gm_target * 1e3}] [expr {$gm_target / $target}]]
    }
    lappend lines ""
    lappend lines [format "Off current at VSG = 0, ff, 125 C, %.1f V: %.2f nA (channel %.2f nA)" \
        $off_vcc [expr {$off_total * 1e9}] [expr {$off_channel * 1e9}]]
    set out [open [file join $outdir pass.txt] w]
    puts $out [join $lines \n]
    close $out
    puts [join $lines \n]

    # Write the values that size.tcl reads
    set out [open [file join $outdir pass.tsv] w]
    puts $out "quantity\tvalue"
    puts $out "W_um\t$width_chosen"
    puts $out "nf\t$fingers_chosen"
    puts $out "L_um\t$length"
    puts $out "vsg_5mA_ss_125_V\t[format %.4f $vsg_chosen]"
    foreach point $points {
        lassign $point corner temperature vcc target vsg_target gm_target
        puts $out [format "gm_%s_%s_%gmA_S\t%.5g" $corner $temperature [expr {$target * 1e3}] $gm_target]
    }
    puts $out [format "off_ff_125_A\t%.5g" $off_total]
    close $out
    puts [format "pass_sweep: wrote %s in %.1f s" [file join $outdir pass.txt] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
} message]} {
    puts stderr "pass_sweep: $message"
    exit 1
}
