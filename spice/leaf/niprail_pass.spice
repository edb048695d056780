* niprail pass device
.subckt niprail_pass VCC VSS GATE VOUT NB EN_H EN_B
* pass device, 50 fingers of 20 um
XMP VOUT GATE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 ad=145 as=145 pd=1058 ps=1058
* gate pull-up and output discharge
XMPU GATE EN_H VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDIS VOUT EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* release clamp: replica of the pass at 1/40 against a quarter-unit sink
XMREP SENSE GATE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=25 L=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMSINK SENSE NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSOFF SENSE EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP CLAMP SENSE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN CLAMP SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL VOUT CLAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends niprail_pass
