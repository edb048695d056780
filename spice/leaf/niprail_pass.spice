* niprail pass device
.subckt niprail_pass VCC VSS GATE VOUT NB EN_H EN_B
* pass device: 50 fingers of 20 um; 5 mA at ss, 4.5 V, 125 C with VSG 1.12 V (459 um would need 1.3 V),
* and gm 1.53 mS at 0.11 mA, ss and 125 C
XMP VOUT GATE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055
* gate pull-up: holds the pass off while EN_H is low
XMPU GATE EN_H VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output discharge: empties 200 pF from 1.8 V in well under 1 us
XMDIS VOUT EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* release clamp: a 1/40 replica of the pass against a quarter-unit sink (L four times the unit, near 0.25 uA),
* so the clamp acts only below about 10 uA of pass current, under the 25 uA minimum
XMREP SENSE GATE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=25 L=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMSINK SENSE NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=13 L=16 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* sense reset: keeps the inverter input defined while held off
XMSOFF SENSE EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense inverter: long devices keep its crossing current small
XMIP CLAMP SENSE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN CLAMP SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp: near 1 mA at VOUT = 1.9 V, enough to absorb a 5 mA release
XMCL VOUT CLAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends niprail_pass
