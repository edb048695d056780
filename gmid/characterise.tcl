# gm/ID characterisation of the 5 V devices
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set devices {nfet pfet}
set corners {tt ss ff}
set temperatures {-55 27 125}
set lengths {0.5 1 2 4}
set width 10
set drain 1.0
set body_biases {nfet {0 0.3} pfet {0}}
set sweep "dc Vsweep 0 2.5 0.01"
set parameters {id gm gds vth vdsat}
set columns {L_um vgs_V id_per_w_A_um gm_id_per_V gm_gds vth_V vdsat_V vsb_V}

# Return the instances of a deck as name, length and body bias
proc instances {device} {
    global lengths body_biases
    set result {}
    set index 0
    foreach vsb [dict get $body_biases $device] {
        foreach length $lengths {
            lappend result x[incr index] $length $vsb
        }
    }
    return $result
}

# Return the deck text of one device, corner and temperature
proc deck_text {device corner temperature name} {
    global width drain sweep parameters
    set model sky130_fd_pr__${device}_g5v0d10v5
    set geometry "w=$width nf=1 [spice::junctions $width 1]"
    set lines [list "* $model gm/ID sweep, $corner, $temperature C" [spice::library $corner] ".temp $temperature"]
    if {$device eq "nfet"} {
        lappend lines "Vsweep g 0 0"
    } else {
        # Sweep VSG with source and body held at 5 V
        lappend lines "Vsource s 0 5" "Vsweep s g 0"
    }
    set files {}
    foreach {instance length vsb} [instances $device] {
        set node [string range $instance 1 end]
        if {$device eq "nfet"} {
            # Stack the body-biased copy on its source so VGS follows the sweep
            lappend lines "Vs$node s$node 0 $vsb" "Vg$node g$node g $vsb" "Vd$node d$node s$node $drain"
            lappend lines "$instance d$node g$node s$node 0 $model l=$length $geometry"
        } else {
            lappend lines "Vd$node s d$node $drain"
            lappend lines "$instance d$node g s s $model l=$length $geometry"
        }
        set vectors {}
        foreach parameter $parameters {
            lappend vectors "@m.$instance.m$model\[$parameter\]"
        }
        lappend lines ".save [join $vectors]"
        dict set files ${name}_$instance.dat $vectors
    }
    lappend lines [spice::control $sweep $files]
    return [join $lines \n]
}

# Convert the results of one deck into a table
proc write_table {dir device name path} {
    global width parameters columns
    set out [open $path.tmp w]
    puts $out [join $columns \t]
    foreach {instance length vsb} [instances $device] {
        set vectors [spice::read_vectors [file join $dir ${name}_$instance.dat] [llength $parameters] 2.5]
        lassign $vectors vgs_values id_values gm_values gds_values vth_values vdsat_values
        if {[lindex $id_values end] <= 0 || [lindex $gm_values end] <= 0} {
            error "$name $instance: drain current or gm is not positive at the top of the sweep"
        }
        foreach vgs $vgs_values id $id_values gm $gm_values gds $gds_values vth $vth_values vdsat $vdsat_values {
            if {$id == 0 || $gds == 0} {
                error "$name $instance: zero current or gds at VGS = $vgs V"
            }
            puts $out [format "%g\t%.3f\t%.5e\t%.5g\t%.5g\t%.4f\t%.4f\t%g" \
                $length $vgs [expr {$id / $width}] [expr {$gm / $id}] [expr {$gm / $gds}] $vth $vdsat $vsb]
        }
    }
    close $out
    file rename -force $path.tmp $path
}

if {[catch {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh characterise.tcl OUTDIR"
        exit 2
    }
    set outdir [lindex $argv 0]
    set rundir [file join $outdir decks]
    set started [clock milliseconds]

    # Write one deck per device, corner and temperature
    spice::folder $rundir
    set names {}
    foreach device $devices {
        foreach corner $corners {
            foreach temperature $temperatures {
                set name ${device}_${corner}_$temperature
                spice::deck $rundir $name [deck_text $device $corner $temperature $name]
                lappend names $name
            }
        }
    }

    # Run the decks
    puts "characterise: running [llength $names] decks in $rundir"
    spice::run $rundir $names

    # Write the tables
    foreach name $names {
        set device [lindex [split $name _] 0]
        set path [file join $outdir $name.tsv]
        write_table $rundir $device $name $path
        puts "  wrote $path"
    }
    puts [format "characterise: done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
} message]} {
    puts stderr "characterise: $message"
    exit 1
}
