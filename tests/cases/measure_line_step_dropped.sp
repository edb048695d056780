* line-step measures: the hold-off asserts for 10 us in the fast case at full load
Vsl vout_sl 0 1.8
Vsf vout_sf 0 1.8
Vfl vout_fl 0 1.8
Vff vout_ff 0 PWL(0 1.8 300u 1.8 301u 0 311u 0 312u 1.8 520u 1.8)
Vccl vcc_fl 0 5
Vccf vcc_ff 0 5
xfast_light vcc_fl light
xfast_full vcc_ff full
.subckt light vcc
xdut vcc top
.ends
.subckt full vcc
xdut vcc dropped
.ends
.subckt top vcc
xcore vcc core
.ends
.subckt dropped vcc
xcore vcc core_dropped
.ends
.subckt core vcc
Rh en_h vcc 1
Rhl en_h 0 1meg
.ends
.subckt core_dropped vcc
Ben_h en_h 0 V = (time > 300u && time < 311u) ? 0 : v(vcc)
.ends
.end
