v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {niprail error amplifier} 0 -680 0 0 0.5 0.5 {}
T {Mirror load at gm/ID near 9 (VSG 1.22 V at tt), L = 4 um,} 760 -540 0 0 0.3 0.3 {}
T {so its mismatch adds little offset. Its VSG sits near the pass} 760 -510 0 0 0.3 0.3 {}
T {device's, which keeps the systematic offset small.} 760 -480 0 0 0.3 0.3 {}
T {Input pair: 8 uA a side at gm/ID 18 (0.11 uA/um, tt 27 C),} 760 -400 0 0 0.3 0.3 {}
T {gm 144 uS, L = 2 um for matching. FB is on the diode side,} 760 -370 0 0 0.3 0.3 {}
T {so the loop is negative through the pass device.} 760 -340 0 0 0.3 0.3 {}
T {nf = 8 a side, so the pair and its load interleave in common centroid.} 760 -310 0 0 0.3 0.3 {}
T {TAIL: 16 bias units of the unit row, 16 uA, VDSAT 62 mV at ss and -55 C.} 760 -260 0 0 0.3 0.3 {}
T {MD1, MD2: the pair's end dummy fingers, drawn in its own diffusion.} 760 -200 0 0 0.3 0.3 {}
T {Both strips are on TAIL and the gate on VSS, so they carry no current.} 760 -170 0 0 0.3 0.3 {}
N 420 -480 500 -480 {}
N 500 -480 580 -480 {}
N 500 -480 500 -420 {}
N 500 -420 380 -420 {}
N 380 -450 380 -420 {}
N 380 -420 380 -390 {}
N 380 -420 340 -420 {}
N 620 -450 620 -420 {}
N 620 -420 620 -390 {}
N 620 -420 700 -420 {}
N 380 -510 380 -540 {}
N 380 -540 500 -540 {}
N 500 -540 620 -540 {}
N 620 -540 620 -510 {}
N 500 -540 500 -570 {}
N 380 -480 340 -480 {}
N 620 -480 660 -480 {}
N 340 -360 300 -360 {}
N 660 -360 700 -360 {}
N 380 -360 420 -360 {}
N 620 -360 580 -360 {}
N 380 -330 380 -300 {}
N 380 -300 500 -300 {}
N 500 -300 620 -300 {}
N 620 -300 620 -330 {}
N 380 -300 340 -300 {}
N 340 -200 320 -200 {}
N 380 -230 380 -260 {}
N 380 -170 380 -140 {}
N 380 -200 400 -200 {}
N 660 -200 680 -200 {}
N 620 -230 620 -260 {}
N 620 -170 620 -140 {}
N 620 -200 600 -200 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=VCC sim_pinnumber=1}
C {devices/iopin.sym} 40 -560 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 40 -520 0 0 {name=p3 lab=FB sim_pinnumber=3}
C {devices/ipin.sym} 40 -480 0 0 {name=p4 lab=REF sim_pinnumber=4}
C {devices/opin.sym} 40 -440 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=TAIL sim_pinnumber=6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -480 0 1 {name=M3
W=38
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -480 0 0 {name=M4
W=38
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -360 0 0 {name=M1
W=70
L=2
nf=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -360 0 1 {name=M2
W=70
L=2
nf=8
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
C {devices/lab_pin.sym} 500 -570 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 340 -480 0 0 {name=l2 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 660 -480 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 340 -420 0 0 {name=l4 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 -420 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 -360 0 0 {name=l6 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 700 -360 0 1 {name=l7 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -200 0 0 {name=MD1
W=8.75
L=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -200 0 1 {name=MD2
W=8.75
L=2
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
C {devices/lab_pin.sym} 320 -200 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l16 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
