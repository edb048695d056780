# MIM rule capm.10 check
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests capm10]
file delete -force $work
file mkdir $work
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Draw a case layout with Magic and return its GDS
proc draw {name} {
    set folder [file join $::work $name]
    file mkdir $folder
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3" </dev/null >magic.log 2>&1} \
        sh $folder $rc [file join $::root tests cases $name.tcl]
    set gds [file join $folder $name.gds]
    if {![file isfile $gds]} {
        error "Magic wrote no $gds"
    }
    return $gds
}

# Run the check and return its exit code and its last report line
proc check {gds cell {pdk_root {}}} {
    set command [list [info nameofexecutable] [file join $::root scripts capm10.tcl] $gds $cell \
        [file join $::work run-$cell]]
    if {$pdk_root ne ""} {
        set command [list env PDK_ROOT=$pdk_root {*}$command]
    }
    set code [catch {exec {*}$command 2>@1} output]
    puts $output
    list [expr {$code ? 1 : 0}] [lindex [lsearch -all -inline [split $output \n] capm10:*] end]
}

test capm10-met1 {metal 1 under a MIM plate fails} -body {
    check [draw capm10_met1] capm10_met1
} -result {1 {capm10: 4 edges of capm.10 in capm10_met1}}

test capm10-met2 {metal 2 alone under a MIM plate passes} -body {
    check [draw capm10_met2] capm10_met2
} -result {0 {capm10: 0 edges of capm.10 in capm10_met2}}

test capm10-no-gds {a missing GDS fails} -body {
    check [file join $work absent.gds] absent
} -result {1 {capm10: no GDS at */absent.gds}} -match glob

test capm10-no-cell {a cell missing from the GDS fails} -body {
    check [draw capm10_met2] absent
} -result {1 {capm10: klayout failed: *}} -match glob

test capm10-no-rule {a deck without capm.10 lines fails} -body {
    set kit [file join $work kit]
    set folder [file join $kit sky130A libs.tech klayout drc]
    file mkdir $folder
    set channel [open [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A.lydrc]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder sky130A.lydrc] w]
    puts $channel [join [lsearch -all -inline -not -regexp [split $text \n] {"capm\.10"}] \n]
    close $channel
    check [draw capm10_met1] capm10_met1 $kit
} -result {1 {capm10: no capm.10 line in *}} -match glob

cleanupTests
