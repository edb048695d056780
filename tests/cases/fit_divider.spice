* divider case: three equal resistors from VOUT down to BOT, FB at a third.
* At FB, 10 fF there, 9 fF from TAP to VSS and 3 fF from TAP to VOUT_PASS,
* which carries the output, give (10 * 2/27 + 9 * 2/27 - 3/27) / (2/27) =
* 17.5 fF. Taken to ground, the 3 fF give 22 fF.

.subckt divider VOUT TAP FB BOT VSS
XR1 VOUT TAP VSS sky130_fd_pr__res_high_po_1p41 l=28.5
XR2 TAP FB VSS sky130_fd_pr__res_high_po_1p41 l=28.5
XR3 FB BOT VSS sky130_fd_pr__res_high_po_1p41 l=28.5
XRD VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=28.5
Ctap TAP VSS 9f
.ends divider

.subckt top VOUT FB VSS EN
xdiv VOUT tap FB bot VSS divider
XMEN bot EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C1 FB VSS 10f
Rstrap VOUT VOUT_PASS 1
C2 tap VOUT_PASS 3f
.ends top
