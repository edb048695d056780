v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {niprail bias mirror} 0 -600 0 0 0.5 0.5 {}
T {Msw, reference branch switch: a few mV at 1 uA.} 760 -480 0 0 0.3 0.3 {}
T {It opens the IREF pin while EN is low.} 760 -450 0 0 0.3 0.3 {}
T {Mpass and Mshunt, mirror gate switch and shunt:} 760 -390 0 0 0.3 0.3 {}
T {they carry no DC current, so they are minimum width.} 760 -360 0 0 0.3 0.3 {}
T {The reference diode on NBIAS is a bias unit of the unit row.} 760 -300 0 0 0.3 0.3 {}
N 400 -450 400 -480 {}
N 360 -420 320 -420 {}
N 400 -420 440 -420 {}
N 400 -390 400 -350 {}
N 400 -350 440 -350 {}
N 640 -450 640 -480 {}
N 600 -420 560 -420 {}
N 640 -420 680 -420 {}
N 640 -390 640 -350 {}
N 640 -350 640 -310 {}
N 640 -350 700 -350 {}
N 600 -280 560 -280 {}
N 640 -250 640 -220 {}
N 640 -280 680 -280 {}
C {devices/ipin.sym} 40 -520 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {devices/opin.sym} 40 -480 0 0 {name=p2 lab=NBIAS sim_pinnumber=2}
C {devices/opin.sym} 40 -440 0 0 {name=p3 lab=NB sim_pinnumber=3}
C {devices/ipin.sym} 40 -400 0 0 {name=p4 lab=EN_REF sim_pinnumber=4}
C {devices/ipin.sym} 40 -360 0 0 {name=p5 lab=EN_H sim_pinnumber=5}
C {devices/ipin.sym} 40 -320 0 0 {name=p6 lab=EN_B sim_pinnumber=6}
C {devices/iopin.sym} 40 -280 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -420 0 0 {name=Msw
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -420 0 0 {name=Mpass
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -280 0 0 {name=Mshunt
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l2 sig_type=std_logic lab=EN_REF}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l4 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 640 -480 0 0 {name=l7 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 560 -420 0 0 {name=l8 sig_type=std_logic lab=EN_H}
C {devices/lab_pin.sym} 680 -420 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 560 -280 0 0 {name=l11 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 640 -220 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l13 sig_type=std_logic lab=VSS}
