* niprail bias mirror
.subckt niprail_bias IREF NBIAS NB EN_REF EN_H EN_B VSS
* reference diode: one bias unit at 1 uA, gm/ID 22 at ss and -55 C, VGS 0.68 to 0.96 V over the corners
XMref NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* reference branch switch: a few mV at 1 uA, opens the IREF pin when EN is low
XMsw IREF EN_REF NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror gate switch and shunt: they carry no DC current, so minimum width
XMpass NBIAS EN_H NB VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshunt NB EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends niprail_bias
