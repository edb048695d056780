v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/iopin.sym} 0 -60 0 0 {name=p2 lab=B sim_pinnumber=2}
C {nokit/nfet.sym} 200 -80 0 0 {name=M1 W=1 L=1}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l2 lab=B}
