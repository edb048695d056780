* regulation measures: enabled, but the release clamp is on at the lowest supply
Vcc vcc 0 5
Iload vcc load_set 0.1m
Rsense load_set 0 1
Bout vout 0 V = 1.8
xdut vcc top
.subckt top vcc
xcore vcc core
.ends
.subckt core vcc
Rh en_h vcc 1
Rhl en_h 0 1meg
Btail tail 0 V = 0.2
Bclamp clamp 0 V = v(vcc) < 4.6 ? v(vcc) : 0
.ends
.end
