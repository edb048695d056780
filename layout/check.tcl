# Layout build check
package require Tcl 8.6

# Fail when a cell is missing, its script reported an error, or a subcell it uses has no .mag
proc check {folder cell {seen {}}} {
    set path [file join $folder $cell.mag]
    if {![file isfile $path]} {
        error "$cell.mag was not written"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach {line used} [regexp -all -inline -line {^use\s+(\S+)} $text] {
        if {$used in $seen} {
            continue
        }
        lappend seen $used
        set seen [check $folder $used $seen]
    }
    return $seen
}

lassign $argv folder cell
set log [file join $folder $cell.log]
if {[file isfile $log]} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error.*|.*couldn't read.*|.*is unavailable.*|.*invalid command name.*)$} $text line]} {
        puts stderr "layout: $cell: $line"
        exit 1
    }
}
if {[catch {check $folder $cell} message]} {
    puts stderr "layout: $message"
    exit 1
}
puts "layout: $cell and its subcells are in $folder"
