* stress check case with a port left out
.subckt niprail VCC VSS OUT
xcore VCC VSS OUT niprail_open
.ends niprail

.include stress_cells.spice

xdut vdd 0 out niprail
.end
