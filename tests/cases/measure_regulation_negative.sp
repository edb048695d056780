* regulation measures: one point at the highest supply collapses below 0 V
Vcc vcc 0 5
Iload vcc load_set 0.1m
Rsense load_set 0 1
Bout vout 0 V = v(vcc) > 5.4 ? -0.01 : 1.8
xdut vcc top
.subckt top vcc
xcore vcc core
.ends
.subckt core vcc
Rh en_h vcc 1
Rhl en_h 0 1meg
Btail tail 0 V = 0.2
Rclamp clamp 0 1k
.ends
.end
