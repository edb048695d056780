* stress check case without thick-oxide devices
.subckt niprail VCC VSS OUT
XR1 OUT VSS sky130_fd_pr__res_high_po_1p41 l=28.5
XMN OUT VCC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends niprail

.subckt bench_source VCC OUT
XMB OUT 0 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
.ends bench_source

xdut vdd 0 out niprail
xsource vdd out bench_source
.end
