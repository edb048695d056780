# Results table from a signoff run
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts results.tcl]

proc results {args} {
    exec [info nameofexecutable] $::script {*}$args 2>@1
}

test results-rows {each row keeps its own name, worst value and status} -body {
    set lines [split [results [file join $here cases results_table.md] [file join $here cases results_config.toml]] \n]
    list [lindex $lines 2] [lindex $lines 3]
} -result [list \
    {| `output_high` | at most 1.89 | 1.8037 | V | ff_hot | met on the schematic |} \
    {| `output_low` | at least 1.71 | 1.6996 | V | ss_hot | missed on the schematic |}]

test results-escaped-bars {a description with escaped bars keeps its row} -body {
    set lines [split [results [file join $here cases results_bars.md] [file join $here cases results_bars.toml]] \n]
    list [lindex $lines 2] [lindex $lines 3]
} -result [list \
    {| `gate_oxide` | at most 5.5 | 6.4356 | V | ff_hot | missed |} \
    {| `output_high` | at most 1.89 | 1.8037 | V | ff_hot | met |}]

test results-short-line {a table line with a column missing fails} -body {
    results [file join $here cases results_short_line.md] [file join $here cases results_config.toml]
} -returnCodes error -match glob -result {*7 columns, not 8*}

test results-unknown-row {a row with no configured description fails} -body {
    results [file join $here cases results_unknown.md] [file join $here cases results_config.toml]
} -returnCodes error -match glob -result {*no row is described*}

test results-missing-table {a missing table fails} -body {
    results [file join $here cases nothing.md] [file join $here cases results_config.toml]
} -returnCodes error -match glob -result {*cannot be read*}

test results-empty-table {a table with no rows fails} -body {
    results [file join $here cases results_config.toml] [file join $here cases results_config.toml]
} -returnCodes error -match glob -result {*holds no rows*}

cleanupTests
