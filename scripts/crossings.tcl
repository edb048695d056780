# Crossing run
package require Tcl 8.6

set corners {ss_cold_passive_low ss_hot_passive_low ff_hot_low_supply ff_cold_low_supply tt_cold_low_supply ss_hot_high_supply}
set benches {regulation loop startup load_step line_step quiescent}
set units {
    ss_cold_passive_low ss:-55:4.5 ss_hot_passive_low ss:125:4.5 ff_hot_low_supply ff:125:4.5
    ff_cold_low_supply ff:-55:4.5 tt_cold_low_supply tt:-55:4.5 ss_hot_high_supply ss:125:5.5
}
set rows {}
set failures 0

# Run every regulator bench at every crossing and keep its row lines
foreach corner $corners {
    foreach bench $benches {
        puts stderr "crossings: $bench at $corner"
        # A missed row makes signoff sim exit non-zero; only a run with no row lines did not run
        catch {exec signoff sim bench/crossings.toml $bench --corner $corner 2>@1} log
        if {![regexp -line {^row } $log]} {
            puts stderr "crossings: $bench at $corner did not run: [lindex [split $log \n] end]"
            lappend rows [list $corner $bench - "did not run" - -]
            incr failures
            continue
        }
        set view [expr {[string match "*Configured netlists*" $log] ? "extracted" : "schematic"}]
        foreach {- row verdict value} [regexp -all -inline -line {^row (\S+), (met|missed|not measured)[^:]*: (.*)$} $log] {
            if {$verdict ne "met"} {
                incr failures
            }
            lappend rows [list $corner $bench $row $verdict $view [string trim $value]]
        }
    }
}

# Run the leaf benches at the same process, temperature and supply
foreach {corner point} $units {
    foreach deck {bench/unit/supervisor.sp bench/unit/control.sp} {
        puts stderr "crossings: $deck at $point"
        if {[catch {exec tclsh bench/unit/sweep.tcl $deck $point 2>@1} log]} {
            lappend rows [list $corner [file rootname [file tail $deck]] - "did not run" schematic [lindex [split $log \n] end]]
            incr failures
            continue
        }
        lappend rows [list $corner [file rootname [file tail $deck]] - printed schematic [string map {\n " "} [string trim $log]]]
    }
}

puts "| Crossing | Bench | Row | Verdict | View | Figure |"
puts "|---|---|---|---|---|---|"
foreach row $rows {
    puts "| [join $row { | }] |"
}
puts stderr "crossings: $failures rows missed or not run"
