# Makefile kit settings and layout rebuilds
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Keep the calling make's flags out of the makes started here
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain ::env($name)
}

# Run make and return its exit code and output
proc make {folder args} {
    set code [catch {exec make -C $folder {*}$args 2>@1} output]
    puts $output
    list [expr {$code ? 1 : 0}] $output
}

# Copy the tracked files into a new temporary folder
proc copy_tracked {} {
    set copy [exec mktemp -d]
    foreach path [split [exec git -C $::root ls-files] \n] {
        set source [file join $::root $path]
        if {![file exists $source]} {
            continue
        }
        file mkdir [file join $copy [file dirname $path]]
        file copy $source [file join $copy $path]
    }
    return $copy
}

foreach target {all layout regulator test} {
    test kit-nokit-$target "make $target with the kit nokit stops and names it" -body {
        lassign [make $root PDK=nokit $target] code output
        list $code [string match *nokit* $output]
    } -result {1 1}
}

test kit-default-root {an unset PDK_ROOT gives Magic the default kit path} -body {
    regexp -- {-rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc} \
        [exec env -u PDK_ROOT make -C $root -n -B build/layout/niprail_amp.mag]
} -result 1

test layout-missing-script {a leaf script removed from a built tree stops the layout build} -setup {
    set copy [copy_tracked]
} -body {
    puts "build: making the layout in $copy"
    lassign [make $copy -s layout] built
    file delete [file join $copy layout niprail_amp.tcl]
    lassign [make $copy layout] code output
    list $built $code [string match *layout/niprail_amp.tcl* $output]
} -cleanup {
    file delete -force $copy
} -result {0 1 1}

cleanupTests
