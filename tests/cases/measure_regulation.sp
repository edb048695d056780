* regulation measures: +4 mV/V of line and -2 mV/mA of load around 1.8 V
Vcc vcc 0 5
Iload vcc load_set 0.1m
Rsense load_set 0 1
Bout vout 0 V = 1.8 + 0.004*(v(vcc)-5) - 2*v(load_set)
xdut vcc top
.subckt top vcc
xcore vcc core
.ends
.subckt core vcc
Rh en_h vcc 1
Rhl en_h 0 1meg
Btail tail 0 V = 0.15 + 0.01*v(vcc)
Rclamp clamp 0 1k
.ends
.end
