* stress check case cells
.subckt niprail_open VCC VSS OUT GATE
XMP OUT GATE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XMN OUT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L = 0.5 W = 1
XR1 MID VSS sky130_fd_pr__res_high_po_1p41 l=28.5
.ends niprail_open
