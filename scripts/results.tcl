# Results table from a signoff run
package require Tcl 8.6

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/results.tcl TABLE.md CONFIG.toml ?MORE.toml ...?"
    exit 2
}
set table [lindex $argv 0]
set configs [lrange $argv 1 end]

# Read a whole file, failing when it is absent
proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "results: $path cannot be read"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Map each row's description to its name
set names [dict create]
foreach config $configs {
    set name ""
    foreach line [split [slurp $config] \n] {
        if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        } elseif {[regexp {^\s*about\s*=\s*"([^"]+)"} $line -> value] && $name ne ""} {
            dict set names $value $name
        } elseif {[regexp {^\s*\[\[} $line]} {
            set name ""
        }
    }
}

# Keep name, limit, worst, unit, corner and status
puts "| Row | Limit | Worst | Unit | Where | Status |"
puts "|---|---|---|---|---|---|"
set rows 0
foreach line [split [slurp $table] \n] {
    if {![string match |* [string trim $line]]} {
        continue
    }

    # Split on the column bars only, since a description may hold an escaped bar
    set cells [lrange [split [string map {\\| \x01} $line] |] 1 end-1]
    set cells [lmap cell $cells {string trim [string map {\x01 |} $cell]}]
    if {[llength $cells] != 8} {
        puts stderr "results: a table line has [llength $cells] columns, not 8: $line"
        exit 1
    }
    if {[lindex $cells 0] in {Row ---}} {
        continue
    }
    lassign $cells about limit worst unit where least greatest status
    if {![dict exists $names $about]} {
        puts stderr "results: no row is described as '$about'"
        exit 1
    }
    if {$worst eq ""} {
        set worst "none"
    }
    puts "| `[dict get $names $about]` | $limit | $worst | $unit | $where | $status |"
    incr rows
}
if {$rows == 0} {
    puts stderr "results: $table holds no rows"
    exit 1
}
