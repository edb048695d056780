# gm/ID table lookup
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid lookup.tcl]

proc case {name} {
    file join $::root tests cases gmid_$name.tsv
}

# Compare numbers to a relative tolerance
proc near {expected actual} {
    expr {abs($actual - $expected) <= 1e-9 * abs($expected)}
}
customMatch near near

set basic [gmid::read [case basic]]
set fast [gmid::read [case fast]]

# Reading
test read-1 {every row of the table is read} -body {
    llength [dict get $basic rows]
} -result 18

test read-2 {missing file} -body {
    gmid::read [case absent]
} -returnCodes error -match glob -result {gm/ID table not found: *gmid_absent.tsv}

test read-3 {missing column} -body {
    gmid::read [case missing_column]
} -returnCodes error -match glob -result {*gmid_missing_column.tsv: missing column gm_gds}

test read-4 {garbled number} -body {
    gmid::read [case garbled]
} -returnCodes error -match glob -result {*gmid_garbled.tsv line 4: bad value 'x.5' in column vgs_V}

test read-5 {short line} -body {
    gmid::read [case short_line]
} -returnCodes error -match glob -result {*gmid_short_line.tsv line 3: expected 8 fields, found 7}

test read-6 {NaN} -body {
    gmid::read [case nan]
} -returnCodes error -match glob -result {*gmid_nan.tsv line 5: bad value 'nan' in column gm_id_per_V}

# Interpolation by gm/ID
test lookup-1 {ID/W at gm/ID 19, L = 1 um} -body {
    gmid::lookup $basic 1 0 gm_id_per_V 19 id_per_w_A_um
} -match near -result 1.75e-8

test lookup-2 {VGS at gm/ID 19} -body {
    gmid::lookup $basic 1 0 gm_id_per_V 19 vgs_V
} -match near -result 0.525

test lookup-3 {gm/gds at gm/ID 19} -body {
    gmid::lookup $basic 1 0 gm_id_per_V 19 gm_gds
} -match near -result 72.5

test lookup-4 {gm/ID 23 is taken above the hump, not below it} -body {
    gmid::lookup $basic 1 0 gm_id_per_V 23 id_per_w_A_um
} -match near -result 3.25e-9

test lookup-5 {L = 2 um has its own curve} -body {
    gmid::lookup $basic 2 0 gm_id_per_V 19 id_per_w_A_um
} -match near -result 8.75e-9

test lookup-6 {VSB = 0.3 V has its own curve} -body {
    gmid::lookup $basic 1 0.3 gm_id_per_V 19 id_per_w_A_um
} -match near -result 3.5e-9

test lookup-7 {gm/ID above the peak} -body {
    gmid::lookup $basic 1 0 gm_id_per_V 25 id_per_w_A_um
} -returnCodes error -match glob -result {*gm_id_per_V = 25 is outside 8 to 24}

test lookup-8 {gm/ID below the end of the sweep} -body {
    gmid::lookup $basic 1 0 gm_id_per_V 7 id_per_w_A_um
} -returnCodes error -match glob -result {*outside 8 to 24}

test lookup-9 {length not in the table} -body {
    gmid::lookup $basic 3 0 gm_id_per_V 18 id_per_w_A_um
} -returnCodes error -match glob -result {*no curve for L = 3 um, VSB = 0 V (lengths: 1, 2)}

test lookup-10 {column not in the table} -body {
    gmid::lookup $basic 1 0 gm_id_per_V 18 ft_Hz
} -returnCodes error -match glob -result {*missing column ft_Hz}

# Interpolation by current density
test density-1 {gm/ID at a density} -body {
    gmid::lookup $basic 1 0 id_per_w_A_um 1.75e-8 gm_id_per_V
} -match near -result 19

test density-2 {density below the hump is allowed} -body {
    gmid::lookup $basic 1 0 id_per_w_A_um 3.25e-10 gm_id_per_V
} -match near -result 21

test density-3 {density above the sweep} -body {
    gmid::lookup $basic 1 0 id_per_w_A_um 3e-7 gm_id_per_V
} -returnCodes error -match glob -result {*outside*}

# Worst case over corners
proc pick {tables pick} {
    lassign [gmid::worst $tables 1 0 id_per_w_A_um 1.75e-8 gm_id_per_V $pick] name value
    list $name [format %.6g $value]
}

test worst-1 {lowest gm/ID, slow corner first} -body {
    pick [dict create slow $basic fast $fast] min
} -result {fast 16}

test worst-2 {lowest gm/ID, fast corner first} -body {
    pick [dict create fast $fast slow $basic] min
} -result {fast 16}

test worst-3 {highest gm/ID in both orders} -body {
    list [pick [dict create slow $basic fast $fast] max] [pick [dict create fast $fast slow $basic] max]
} -result {{slow 19} {slow 19}}

test worst-4 {a corner out of range fails the pick} -body {
    gmid::worst [dict create slow $basic fast $fast] 1 0 gm_id_per_V 23 id_per_w_A_um
} -returnCodes error -match glob -result {*gmid_fast.tsv*outside*}

cleanupTests
