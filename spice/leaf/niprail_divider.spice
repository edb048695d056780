* niprail feedback divider
.subckt niprail_divider VOUT FB TAPA TAPB VSS NB EN_H
* 27 equal res_high_po_1p41 units of 6.67 kohm (L = 28.5 um), 180 kohm and 10 uA in all;
* FB at 18/27, TAPA at 19/27, TAPB at 20/27 of VOUT
XR1 N1 BOT VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR2 N2 N1 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR3 N3 N2 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR4 N4 N3 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR5 N5 N4 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR6 N6 N5 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR7 N7 N6 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR8 N8 N7 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR9 N9 N8 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR10 N10 N9 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR11 N11 N10 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR12 N12 N11 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR13 N13 N12 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR14 N14 N13 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR15 N15 N14 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR16 N16 N15 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR17 N17 N16 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR18 FB N17 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR19 TAPA FB VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR20 TAPB TAPA VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR21 N21 TAPB VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR22 N22 N21 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR23 N23 N22 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR24 N24 N23 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR25 N25 N24 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR26 N26 N25 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XR27 VOUT N26 VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
* dummies at both ends of the array, tied to VSS
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XRD3 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
XRD4 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=28.5 mult=1
* bottom enable switch: under 0.2 % of the 120 kohm lower leg
XMEN BOT EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* bleed: 15 bias units, 15 uA, keeps the pass at 25 uA or more at no load
XMBLEED VOUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=195 L=4 nf=15 ad=30.16 as=30.16 pd=212.6 ps=212.6
.ends niprail_divider
