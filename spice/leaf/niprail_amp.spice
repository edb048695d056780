* niprail error amplifier
.subckt niprail_amp VCC VSS FB REF OUT NB
* input pair: 8 uA a side at gm/ID near 18 (0.1 uA/um); L = 2 um for matching
* FB on the diode side, so the loop is negative through the pass device
XM1 D1 FB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=2 nf=8 ad=11.6 as=11.6 pd=88 ps=88
XM2 OUT REF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=2 nf=8 ad=11.6 as=11.6 pd=88 ps=88
* mirror load: strong inversion (VSG near 1.3 V, gm/ID near 6) so its mismatch adds little offset,
* and its VSG sits near the pass device's, which keeps the systematic offset small
XM3 D1 D1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 OUT D1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail: 16 bias units, 16 uA; near weak inversion for a low saturation voltage at ss and -55 C
XM5 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=2 nf=16 ad=23.2 as=23.2 pd=176 ps=176
.ends niprail_amp
