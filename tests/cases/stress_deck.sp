* stress check case
.subckt niprail VCC VSS OUT
xcore VCC VSS OUT GATE niprail_open
.ends niprail

.subckt bench_source VCC OUT
XMB OUT 0 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
.ends bench_source

.include stress_cells.spice

Vdd vdd 0 PWL(0 0 1u 4 2u 3)
xdut vdd 0 out niprail
xsource vdd out bench_source

.control
tran 1u 2u
.endc
.end
