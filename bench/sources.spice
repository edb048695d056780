* niprail bench sources

* Reference current: a cascoded pfet_g5v0d10v5 mirror on VCC. The deck draws
* the setting current out of SET; OUT delivers it to the IREF pin with an
* output resistance of several hundred megohms, and stops when OUT reaches VCC.
.subckt bench_iref VCC OUT SET
XM1 G1 G1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 SET SET G1 VCC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 D2 G1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 OUT SET D2 VCC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_iref

* Core load: an nfet_g5v0d10v5 mirror, 1:1, so that the load current
* collapses as VOUT falls towards VSS. The deck pushes the load current into SET.
.subckt bench_load OUT SET VSS
XM1 SET SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 ad=58 as=58 pd=440 ps=440
XM2 OUT SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 ad=58 as=58 pd=440 ps=440
.ends bench_load
