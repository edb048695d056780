* line-step measures: slow dips to 1.75 and 1.76 V, peaks of 1.85 and 1.86 V, fast ones to 1.2 and 2.4 V
Vsl vout_sl 0 PWL(0 1.8 300u 1.8 305u 1.75 310u 1.8 400u 1.8 405u 1.85 410u 1.8 520u 1.8)
Vsf vout_sf 0 PWL(0 1.8 300u 1.8 305u 1.76 310u 1.8 400u 1.8 405u 1.86 410u 1.8 520u 1.8)
Vfl vout_fl 0 PWL(0 1.8 300u 1.8 301u 2.4 302u 1.8 400u 1.8 401u 1.3 402u 1.8 520u 1.8)
Vff vout_ff 0 PWL(0 1.8 300u 1.8 301u 2.3 302u 1.8 400u 1.8 401u 1.2 402u 1.8 520u 1.8)
Vccl vcc_fl 0 5
Vccf vcc_ff 0 5
xfast_light vcc_fl case
xfast_full vcc_ff case
.subckt case vcc
xdut vcc top
.ends
.subckt top vcc
xcore vcc core
.ends
.subckt core vcc
Rh en_h vcc 1
Rhl en_h 0 1meg
.ends
.end
