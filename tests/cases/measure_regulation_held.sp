* regulation measures: the hold-off is asserted at the highest supply
Vcc vcc 0 5
Iload vcc load_set 0.1m
Rsense load_set 0 1
Bout vout 0 V = 1.8
xdut vcc top
.subckt top vcc
xcore vcc core
.ends
.subckt core vcc
Ben_h en_h 0 V = v(vcc) > 5.4 ? 0 : v(vcc)
Btail tail 0 V = 0.2
Rclamp clamp 0 1k
.ends
.end
