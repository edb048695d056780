* loop measures: the known loop with the release clamp on
Vdrive fbg 0 dc 0 ac 1
Einvert n1 0 fbg 0 -1000
R1 n1 n2 1k
C1 n2 0 1.5915494u
Ebuffer1 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 795.77472p
Ebuffer2 n5 0 n4 0 1
R3 n5 fb 1k
C3 fb 0 79.577472p
Vcc vcc 0 5
* the hold-off node that the bench prints
xdut vcc hold
.subckt hold vcc
Ren en_h vcc 1
Rload en_h 0 1meg
Vclamp clamp 0 5
.ends
.end
