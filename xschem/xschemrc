# niprail xschem set-up

# Find the kit
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
    set ::env(PDK_ROOT) /opt/pdk
}
if {![info exists ::env(PDK)] || $::env(PDK) eq {}} {
    set ::env(PDK) sky130A
}
source $::env(PDK_ROOT)/$::env(PDK)/libs.tech/xschem/xschemrc

# Add the project's own schematics
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set XSCHEM_START_WINDOW {}
