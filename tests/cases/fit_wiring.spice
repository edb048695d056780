* wiring reader case: GATE carries 1.5 pF + 20 fF + 3 fF + 7 fF = 1.530 pF

.subckt inner A B
Cinner A B 7f
Rinner A B 1k
.ends inner

.subckt top GATE VOUT VSS
C1 GATE VOUT 1.5p
C2 gate vss 20e-15
C3 VSS GATE
+ 3.0fF
xin GATE mid inner
Cmid mid VSS 4f
C4 VOUT VSS 100f
XM1 VOUT GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
R1 VOUT quiet 1k
.ends top
