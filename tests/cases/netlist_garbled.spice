* netlist comparison reference
.subckt ota VCC VSS INP INN OUT NB
* pair
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 OUT INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=2 nf=8 ad='int((nf+1)/2
* load
XM3 D1 D1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 OUT D1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail
XM5 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* output filter
XR1 OUT N1 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends ota
