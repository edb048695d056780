v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {niprail supply and bias supervisor} 0 -1220 0 0 0.5 0.5 {}
T {Supply divider, TAP at VCC/3. Two 20 um halves} 160 -1120 0 0 0.25 0.25 {}
T {per element keep the stack under 0.2 uA at 5.5 V.} 160 -1095 0 0 0.25 0.25 {}
T {The lower elements sit in wells on their own} 160 -1070 0 0 0.25 0.25 {}
T {sources. The stack also runs while disabled, because} 160 -1045 0 0 0.25 0.25 {}
T {a switch at its foot swings the long gates on enable.} 160 -1020 0 0 0.25 0.25 {}
T {Bias detector: NOBIAS stays high until the IREF copy} 620 -1120 0 0 0.25 0.25 {}
T {sinks. MPUA and MPUB copy the top element at minimum} 620 -1095 0 0 0.25 0.25 {}
T {width, at most 0.25 uA. DETECT goes to four IREF diode units} 620 -1070 0 0 0.25 0.25 {}
T {in the unit row, which can sink 4 uA of supply-edge current.} 620 -1045 0 0 0.25 0.25 {}
T {MDSW opens the detector while disabled, and MDOFF} 620 -1020 0 0 0.25 0.25 {}
T {holds NOBIAS high. CNB1 and CNB2 (2 pF) deglitch NOBIAS, so the few us} 620 -995 0 0 0.25 0.25 {}
T {that NBIAS dips while the mirror gates charge cannot release OK.} 620 -970 0 0 0.25 0.25 {}
T {Comparator, TAP against VREF. MT is about 1/26 of the bias unit, near 30 nA.} 1080 -1120 0 0 0.25 0.25 {}
T {MTSW is a series switch, because NBIAS is shared and must not be shunted.} 1080 -1095 0 0 0.25 0.25 {}
T {M1 and M2 are in weak inversion at 10 nA and long for matching. M2 matches} 1080 -1070 0 0 0.25 0.25 {}
T {M1, so the rising threshold is 3 VREF. M1H, three M1 units, sets near 0.25 V} 1080 -1045 0 0 0.25 0.25 {}
T {of hysteresis at VCC, and MHSW adds it while OK is high. M3 and M4 are a long} 1080 -1020 0 0 0.25 0.25 {}
T {load for gain at 10 nA. MMS cuts the load while NOBIAS is high, and MCLR} 1080 -995 0 0 0.25 0.25 {}
T {holds ABOVE low while the tail is off.} 1080 -970 0 0 0.25 0.25 {}
T {Output, OK = NOR(BELOW, NOBIAS).} 2040 -1120 0 0 0.25 0.25 {}
T {MIP and MIN are long, to limit the crowbar current} 2040 -1095 0 0 0.25 0.25 {}
T {while ABOVE slews at 20 nA. CV (32 fF) lifts BELOW} 2040 -1070 0 0 0.25 0.25 {}
T {with VCC before any device conducts. MOP1 and MOP2} 2040 -1045 0 0 0.25 0.25 {}
T {form a series pull-up, as OK drives three small gates.} 2040 -1020 0 0 0.25 0.25 {}
T {MON1 and MON2 are minimum pull-downs.} 2040 -995 0 0 0.25 0.25 {}
N 300 -830 300 -860 {}
N 300 -770 300 -750 {}
N 300 -750 300 -730 {}
N 300 -750 260 -750 {}
N 300 -670 300 -650 {}
N 300 -650 300 -630 {}
N 300 -650 260 -650 {}
N 300 -570 300 -550 {}
N 300 -550 300 -530 {}
N 300 -550 260 -550 {}
N 300 -470 300 -450 {}
N 300 -450 300 -430 {}
N 300 -450 260 -450 {}
N 300 -370 300 -350 {}
N 300 -350 300 -330 {}
N 300 -350 260 -350 {}
N 300 -270 300 -250 {}
N 300 -250 300 -230 {}
N 300 -250 260 -250 {}
N 300 -230 300 -140 {}
N 260 -800 220 -800 {}
N 260 -700 220 -700 {}
N 260 -600 220 -600 {}
N 260 -500 220 -500 {}
N 260 -400 220 -400 {}
N 260 -300 220 -300 {}
N 300 -800 340 -800 {}
N 300 -700 340 -700 {}
N 300 -600 340 -600 {}
N 300 -500 340 -500 {}
N 300 -400 340 -400 {}
N 300 -300 340 -300 {}
N 720 -830 720 -860 {}
N 720 -770 720 -750 {}
N 720 -750 720 -730 {}
N 720 -750 680 -750 {}
N 720 -670 720 -650 {}
N 720 -650 720 -630 {}
N 720 -650 680 -650 {}
N 720 -570 720 -550 {}
N 720 -550 680 -550 {}
N 680 -800 640 -800 {}
N 680 -700 640 -700 {}
N 680 -600 640 -600 {}
N 720 -800 760 -800 {}
N 720 -700 760 -700 {}
N 720 -600 760 -600 {}
N 980 -730 980 -760 {}
N 940 -700 900 -700 {}
N 980 -700 1020 -700 {}
N 980 -670 980 -640 {}
N 1160 -690 1160 -720 {}
N 1120 -660 1080 -660 {}
N 1160 -660 1200 -660 {}
N 1160 -630 1160 -600 {}
N 1160 -600 1160 -570 {}
N 1160 -600 1120 -600 {}
N 1120 -540 1080 -540 {}
N 1160 -540 1200 -540 {}
N 1160 -510 1160 -480 {}
N 1160 -480 1380 -480 {}
N 1380 -480 1480 -480 {}
N 1480 -480 1580 -480 {}
N 1580 -480 1580 -510 {}
N 1380 -480 1380 -510 {}
N 1480 -480 1480 -430 {}
N 1160 -480 1120 -480 {}
N 1340 -540 1300 -540 {}
N 1380 -540 1420 -540 {}
N 1620 -540 1660 -540 {}
N 1580 -540 1540 -540 {}
N 1420 -700 1480 -700 {}
N 1480 -700 1540 -700 {}
N 1480 -700 1480 -620 {}
N 1480 -620 1380 -620 {}
N 1380 -670 1380 -620 {}
N 1380 -620 1380 -570 {}
N 1380 -620 1340 -620 {}
N 1580 -670 1580 -620 {}
N 1580 -620 1580 -570 {}
N 1580 -620 1640 -620 {}
N 1380 -700 1340 -700 {}
N 1580 -700 1620 -700 {}
N 1380 -730 1380 -760 {}
N 1380 -760 1480 -760 {}
N 1480 -760 1580 -760 {}
N 1580 -760 1580 -730 {}
N 1480 -760 1480 -810 {}
N 1380 -760 1340 -760 {}
N 1480 -870 1480 -900 {}
N 1440 -840 1400 -840 {}
N 1480 -840 1520 -840 {}
N 1440 -400 1400 -400 {}
N 1480 -400 1520 -400 {}
N 1480 -370 1480 -350 {}
N 1480 -350 1480 -330 {}
N 1480 -350 1440 -350 {}
N 1440 -300 1400 -300 {}
N 1480 -300 1520 -300 {}
N 1480 -270 1480 -240 {}
N 1920 -570 1920 -600 {}
N 1880 -540 1840 -540 {}
N 1920 -540 1960 -540 {}
N 1920 -510 1920 -480 {}
N 2160 -730 2160 -760 {}
N 2160 -700 2200 -700 {}
N 2120 -700 2100 -700 {}
N 2100 -700 2100 -630 {}
N 2100 -630 2100 -560 {}
N 2100 -560 2120 -560 {}
N 2100 -630 2060 -630 {}
N 2160 -670 2160 -630 {}
N 2160 -630 2160 -590 {}
N 2160 -630 2220 -630 {}
N 2160 -560 2200 -560 {}
N 2160 -530 2160 -500 {}
N 2340 -410 2340 -440 {}
N 960 -430 960 -460 {}
N 960 -370 960 -340 {}
N 960 -460 1040 -460 {}
N 1040 -460 1040 -430 {}
N 960 -340 1040 -340 {}
N 1040 -340 1040 -370 {}
N 2340 -350 2340 -320 {}
N 2520 -790 2520 -820 {}
N 2480 -760 2440 -760 {}
N 2520 -760 2560 -760 {}
N 2520 -730 2520 -710 {}
N 2520 -710 2520 -690 {}
N 2520 -710 2560 -710 {}
N 2480 -660 2440 -660 {}
N 2520 -660 2560 -660 {}
N 2520 -630 2520 -590 {}
N 2520 -590 2520 -550 {}
N 2520 -590 2600 -590 {}
N 2600 -590 2820 -590 {}
N 2820 -590 2820 -550 {}
N 2600 -590 2600 -610 {}
N 2480 -520 2440 -520 {}
N 2520 -520 2560 -520 {}
N 2520 -490 2520 -460 {}
N 2780 -520 2740 -520 {}
N 2820 -520 2860 -520 {}
N 2820 -490 2820 -460 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=VCC sim_pinnumber=1}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 40 -820 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/ipin.sym} 40 -780 0 0 {name=p4 lab=NBIAS sim_pinnumber=4}
C {devices/ipin.sym} 40 -740 0 0 {name=p5 lab=EN_REF sim_pinnumber=5}
C {devices/opin.sym} 40 -700 0 0 {name=p6 lab=OK sim_pinnumber=6}
C {devices/iopin.sym} 40 -660 0 0 {name=p7 lab=DETECT sim_pinnumber=7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -800 0 0 {name=MS1A
W=0.5
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -700 0 0 {name=MS1B
W=0.5
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -600 0 0 {name=MS2A
W=0.5
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -500 0 0 {name=MS2B
W=0.5
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -400 0 0 {name=MS3A
W=0.5
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -300 0 0 {name=MS3B
W=0.5
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -800 0 0 {name=MPUA
W=0.42
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -700 0 0 {name=MPUB
W=0.42
L=20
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -600 0 0 {name=MDSW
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -700 0 0 {name=MDOFF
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -300 0 0 {name=MT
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -400 0 0 {name=MTSW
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -540 0 0 {name=M1
W=1
L=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -540 0 1 {name=M2
W=1
L=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -540 0 0 {name=M1H
W=3
L=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -660 0 0 {name=MHSW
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -700 0 1 {name=M3
W=2
L=4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -700 0 0 {name=M4
W=2
L=4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -840 0 0 {name=MMS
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -540 0 0 {name=MCLR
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 -700 0 0 {name=MIP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 -560 0 0 {name=MIN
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -380 0 0 {name=CV model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -760 0 0 {name=MOP1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -660 0 0 {name=MOP2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -520 0 0 {name=MON1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -520 0 0 {name=MON2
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
C {devices/lab_pin.sym} 300 -860 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 260 -750 0 0 {name=l2 sig_type=std_logic lab=MID1}
C {devices/lab_pin.sym} 260 -650 0 0 {name=l3 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 260 -550 0 0 {name=l4 sig_type=std_logic lab=MID2}
C {devices/lab_pin.sym} 260 -450 0 0 {name=l5 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 260 -350 0 0 {name=l6 sig_type=std_logic lab=MID3}
C {devices/lab_pin.sym} 260 -250 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l9 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l10 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l11 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l12 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -800 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l17 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l18 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 340 -500 0 1 {name=l19 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l20 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l21 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 720 -860 0 0 {name=l23 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 680 -750 0 0 {name=l24 sig_type=std_logic lab=PULLUP}
C {devices/lab_pin.sym} 680 -650 0 0 {name=l25 sig_type=std_logic lab=NOBIAS}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l26 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 640 -800 0 0 {name=l28 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 640 -700 0 0 {name=l29 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l30 sig_type=std_logic lab=EN_REF}
C {devices/lab_pin.sym} 760 -800 0 1 {name=l32 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 760 -700 0 1 {name=l33 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 760 -600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l36 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 900 -700 0 0 {name=l37 sig_type=std_logic lab=EN_REF}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l38 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 -640 0 0 {name=l39 sig_type=std_logic lab=NOBIAS}
C {devices/lab_pin.sym} 1160 -720 0 0 {name=l40 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1080 -660 0 0 {name=l41 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 1200 -660 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l43 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 1080 -540 0 0 {name=l44 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1200 -540 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l46 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1300 -540 0 0 {name=l47 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1420 -540 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -540 0 1 {name=l49 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1540 -540 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -620 0 0 {name=l51 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1640 -620 0 1 {name=l52 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1340 -700 0 0 {name=l53 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l54 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l55 sig_type=std_logic lab=MIRRORTOP}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l56 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1400 -840 0 0 {name=l57 sig_type=std_logic lab=NOBIAS}
C {devices/lab_pin.sym} 1520 -840 0 1 {name=l58 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l59 sig_type=std_logic lab=EN_REF}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -350 0 0 {name=l61 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l62 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l65 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1840 -540 0 0 {name=l66 sig_type=std_logic lab=NOBIAS}
C {devices/lab_pin.sym} 1960 -540 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -760 0 0 {name=l69 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2200 -700 0 1 {name=l70 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2060 -630 0 0 {name=l71 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l72 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 2200 -560 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -500 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 -440 0 0 {name=l75 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 2340 -320 0 0 {name=l76 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2520 -820 0 0 {name=l77 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2440 -760 0 0 {name=l78 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 2560 -760 0 1 {name=l79 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2560 -710 0 1 {name=l80 sig_type=std_logic lab=OUTMID}
C {devices/lab_pin.sym} 2440 -660 0 0 {name=l81 sig_type=std_logic lab=NOBIAS}
C {devices/lab_pin.sym} 2560 -660 0 1 {name=l82 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2600 -610 0 0 {name=l83 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 2440 -520 0 0 {name=l84 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 2560 -520 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -460 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 -520 0 0 {name=l87 sig_type=std_logic lab=NOBIAS}
C {devices/lab_pin.sym} 2860 -520 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -460 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -400 0 0 {name=CNB1 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -400 0 0 {name=CNB2 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l90 sig_type=std_logic lab=NOBIAS}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l91 sig_type=std_logic lab=VCC}
