v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {niprail pass device} 0 -760 0 0 0.5 0.5 {}
T {MP, pass device: 50 fingers of 20 um. 5 mA at ss,} 240 -680 0 0 0.25 0.25 {}
T {4.5 V and 125 C with VSG 1.12 V (459 um would need} 240 -655 0 0 0.25 0.25 {}
T {1.3 V). gm is 1.53 mS at 0.11 mA, ss and 125 C.} 240 -630 0 0 0.25 0.25 {}
T {MPU, gate pull-up: holds the pass device off} 240 -570 0 0 0.25 0.25 {}
T {while EN_H is low.} 240 -545 0 0 0.25 0.25 {}
T {MREP and MSINK, release clamp sense: a 1/40 replica} 680 -680 0 0 0.25 0.25 {}
T {of the pass device against a quarter-unit sink (L four} 680 -655 0 0 0.25 0.25 {}
T {times the unit). The clamp acts only below 11 uA} 680 -630 0 0 0.25 0.25 {}
T {of pass current at the four corners, under the 25 uA minimum.} 680 -605 0 0 0.25 0.25 {}
T {MSOFF, sense reset: keeps the inverter input} 680 -570 0 0 0.25 0.25 {}
T {defined while the regulator is held off.} 680 -545 0 0 0.25 0.25 {}
T {MIP and MIN, sense inverter:} 1140 -680 0 0 0.25 0.25 {}
T {long devices keep its crossing} 1140 -655 0 0 0.25 0.25 {}
T {current near 0.3 uA with SENSE mid-rail.} 1140 -630 0 0 0.25 0.25 {}
T {MDIS, output discharge: empties 200 pF} 1420 -680 0 0 0.25 0.25 {}
T {from 1.8 V in well under 1 us.} 1420 -655 0 0 0.25 0.25 {}
T {MCL, clamp: 0.26 to 0.51 mA at VOUT = 1.9 V} 1420 -620 0 0 0.25 0.25 {}
T {at the four corners, so a 5 mA release peaks under 1.9 V.} 1420 -595 0 0 0.25 0.25 {}
N 320 -470 320 -500 {}
N 320 -500 420 -500 {}
N 420 -500 520 -500 {}
N 520 -500 520 -470 {}
N 420 -500 420 -520 {}
N 280 -440 240 -440 {}
N 320 -440 360 -440 {}
N 320 -410 320 -380 {}
N 320 -380 440 -380 {}
N 440 -380 440 -440 {}
N 440 -440 480 -440 {}
N 320 -380 280 -380 {}
N 520 -440 560 -440 {}
N 520 -410 520 -370 {}
N 760 -470 760 -500 {}
N 720 -440 680 -440 {}
N 760 -440 800 -440 {}
N 760 -410 760 -370 {}
N 760 -370 760 -330 {}
N 760 -370 720 -370 {}
N 760 -370 1000 -370 {}
N 1000 -370 1000 -330 {}
N 1000 -370 1160 -370 {}
N 720 -300 680 -300 {}
N 760 -270 760 -240 {}
N 760 -300 800 -300 {}
N 960 -300 920 -300 {}
N 1000 -270 1000 -240 {}
N 1000 -300 1040 -300 {}
N 1220 -470 1220 -500 {}
N 1180 -440 1160 -440 {}
N 1160 -440 1160 -370 {}
N 1160 -370 1160 -300 {}
N 1160 -300 1180 -300 {}
N 1220 -440 1260 -440 {}
N 1220 -410 1220 -370 {}
N 1220 -370 1220 -330 {}
N 1220 -370 1280 -370 {}
N 1220 -270 1220 -240 {}
N 1220 -300 1260 -300 {}
N 1500 -330 1500 -380 {}
N 1500 -380 1760 -380 {}
N 1760 -380 1760 -330 {}
N 1500 -380 1500 -410 {}
N 1460 -300 1420 -300 {}
N 1500 -270 1500 -240 {}
N 1500 -300 1540 -300 {}
N 1720 -300 1680 -300 {}
N 1760 -270 1760 -240 {}
N 1760 -300 1800 -300 {}
C {devices/iopin.sym} 40 -680 0 0 {name=p1 lab=VCC sim_pinnumber=1}
C {devices/iopin.sym} 40 -640 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 40 -600 0 0 {name=p3 lab=GATE sim_pinnumber=3}
C {devices/opin.sym} 40 -560 0 0 {name=p4 lab=VOUT sim_pinnumber=4}
C {devices/ipin.sym} 40 -520 0 0 {name=p5 lab=NB sim_pinnumber=5}
C {devices/ipin.sym} 40 -480 0 0 {name=p6 lab=EN_H sim_pinnumber=6}
C {devices/ipin.sym} 40 -440 0 0 {name=p7 lab=EN_B sim_pinnumber=7}
C {devices/opin.sym} 40 -400 0 0 {name=p8 lab=CLAMP sim_pinnumber=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -440 0 0 {name=MP
W=1000
L=0.5
nf=50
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -440 0 0 {name=MPU
W=2
L=0.5
nf=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -300 0 0 {name=MDIS
W=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -440 0 0 {name=MREP
W=25
L=0.5
nf=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -300 0 0 {name=MSINK
W=13
L=16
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -300 0 0 {name=MSOFF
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -440 0 0 {name=MIP
W=1
L=8
nf=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -300 0 0 {name=MIN
W=1
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 -300 0 0 {name=MCL
W=2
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
C {devices/lab_pin.sym} 420 -520 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 240 -440 0 0 {name=l2 sig_type=std_logic lab=EN_H}
C {devices/lab_pin.sym} 360 -440 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l4 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 560 -440 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l6 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 760 -500 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l8 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l10 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l11 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 760 -240 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l14 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1000 -240 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l17 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1260 -440 0 1 {name=l18 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1280 -370 0 1 {name=l19 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -410 0 0 {name=l22 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l23 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1500 -240 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l26 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1760 -240 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
