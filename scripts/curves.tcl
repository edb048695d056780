# Extracted loop and rejection curves
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid spice.tcl]
set runs [file join $root build signoff curves]
set data [file join $root build curves]
set model [file join $root build plots]
set pictures [file join $root doc plots]
set jobs [expr {[info exists ::env(CI_JOBS)] ? $::env(CI_JOBS) : 2}]

proc say {text} {
    puts "curves: $text"
    flush stdout
}

proc fail {text} {
    puts stderr "curves: $text"
    exit 1
}

proc write_rows {name rows} {
    set channel [open [file join $::data $name.dat] w]
    puts $channel [join $rows \n]
    close $channel
}

# Run the AC benches on the extracted regulator at tt
foreach name {loop_0p1ma.dat loop_5ma.dat supply_rejection.dat} {
    if {![file readable [file join $model $name]]} {
        fail "[file join $model $name] is missing, run make plots"
    }
}
say "running the loop and supply-rejection benches at tt on the extraction"
if {[catch {exec signoff sim -j $jobs --out $runs [file join $root signoff niprail.toml] loop supply_rejection --corner tt 2>@1} message]} {
    fail "signoff sim failed: $message"
}
file mkdir $data

# Convert the curves, failing on a missing, short or garbled file
if {[catch {
    foreach {name folder} {loop_0p1ma tt_iload_100u loop_5ma tt_iload_5m} {
        lassign [spice::read_vectors [file join $runs spec loop $folder loop_curve.txt] 2 1e9] frequencies gains phases
        write_rows $name [lmap f $frequencies g $gains p $phases {list $f $g $p}]
    }
    lassign [spice::read_vectors [file join $runs spec supply_rejection tt rejection_curve.txt] 1 1e7] frequencies rejections
    write_rows supply_rejection [lmap f $frequencies r $rejections {list $f $r}]
} message]} {
    fail $message
}

# Draw beside the model's curves
say "drawing into $pictures"
if {[catch {exec gnuplot -c [file join $root scripts curves.gp] $data $model $pictures 2>@1} message]} {
    fail "gnuplot failed: $message"
}
foreach name {loop_gain_extracted supply_rejection_extracted} {
    set path [file join $pictures $name.png]
    if {![file exists $path] || [file size $path] > 100000} {
        fail "$path was not drawn or is over 100 kB"
    }
    say "$path written, [expr {([file size $path] + 512) / 1024}] kB"
}
