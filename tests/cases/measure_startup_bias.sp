* start-up measures: the late-IREF case is the slowest
.param vdd=5
Vcc vcc 0 PWL(0 0 100u 5)
Vt vout_t 0 PWL(0 0 60u 0 90u 1.8 400u 1.8)
Vi vout_i 0 PWL(0 0 60u 0 90u 1.8 400u 1.8)
Vl vout_l 0 PWL(0 0 150u 0 170u 1.8 400u 1.8)
Vb vout_b 0 PWL(0 0 150u 0 250u 1.8 400u 1.8)
Vn vout_n 0 PWL(0 0 100u 0.2 400u 0.2)
Bboat bo_at 0 V = v(vcc)*(1 - u(v(vout_t) - 1.72))
Bbobt bo_bt 0 V = v(vcc)*(1 - u(v(vout_t) - 1.72))
Bboai bo_ai 0 V = v(vcc)*(1 - u(v(vout_i) - 1.72))
Bbobi bo_bi 0 V = v(vcc)*(1 - u(v(vout_i) - 1.72))
Bboal bo_al 0 V = v(vcc)*(1 - u(v(vout_l) - 1.72))
Bbobl bo_bl 0 V = v(vcc)*(1 - u(v(vout_l) - 1.72))
Bboab bo_ab 0 V = v(vcc)*(1 - u(v(vout_b) - 1.72))
Bbobb bo_bb 0 V = v(vcc)*(1 - u(v(vout_b) - 1.72))
Bboan bo_an 0 V = v(vcc)*(1 - u(v(vout_n) - 1.72))
Bbobn bo_bn 0 V = v(vcc)*(1 - u(v(vout_n) - 1.72))
.end
