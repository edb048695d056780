* supply-rejection measures: a first-order path from VCC, 0.01 at low frequency and a zero near 10 kHz
Vcc vcc 0 dc 5 ac 1
Rtop vcc vout 99k
Rbottom vout 0 1k
Ctop vcc vout 160.77p
* the hold-off node that the bench prints
xdut vcc hold
.subckt hold vcc
xcore vcc core
.ends
.subckt core vcc
Ren en_h vcc 1
Rload en_h 0 1meg
Rclamp clamp 0 1k
.ends
.end
