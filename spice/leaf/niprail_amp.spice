* niprail error amplifier
.subckt niprail_amp VCC VSS FB REF OUT NB
* input pair: 8 uA a side at gm/ID 18 (0.11 uA/um, tt 27 C), gm 144 uS; L = 2 um for matching
* FB on the diode side, so the loop is negative through the pass device
XM1 D1 FB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=70 L=2 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
XM2 OUT REF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=70 L=2 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
* mirror load: gm/ID near 9 (VSG 1.22 V at tt), L = 4 um, so its mismatch adds little offset,
* and its VSG sits near the pass device's, which keeps the systematic offset small
XM3 D1 D1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=38 L=4 nf=4 ad=5.51 as=8.265 pd=39.16 ps=58.74
XM4 OUT D1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=38 L=4 nf=4 ad=5.51 as=8.265 pd=39.16 ps=58.74
* tail: 16 bias units, 16 uA; gm/ID 22 and VDSAT 62 mV at ss and -55 C
XM5 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=208 L=4 nf=16 ad=30.16 as=33.93 pd=212.6 ps=239.2
.ends niprail_amp
