* start-up measures: the late-EN case is the slowest; each flag falls
* once its VOUT passes 1.72 V, and BO_B of the late-IREF case blips to
* 0.5 V at 300 us
.param vdd=5
Vcc vcc 0 PWL(0 0 100u 5)
Vt vout_t 0 PWL(0 0 60u 0 90u 1.8 400u 1.8)
Vi vout_i 0 PWL(0 0 60u 0 89u 1.9 90u 1.8 400u 1.8)
Vl vout_l 0 PWL(0 0 150u 0 350u 1.8 400u 1.8)
Vb vout_b 0 PWL(0 0 150u 0 170u 1.8 400u 1.8)
Vn vout_n 0 PWL(0 0 100u 0.05 400u 0.05)
Vglitch glitch 0 PWL(0 0 300u 0 300.1u 0.5 301u 0.5 301.1u 0)
Bboat bo_at 0 V = v(vcc)*(1 - u(v(vout_t) - 1.72))
Bbobt bo_bt 0 V = v(vcc)*(1 - u(v(vout_t) - 1.72))
Bboai bo_ai 0 V = v(vcc)*(1 - u(v(vout_i) - 1.72))
Bbobi bo_bi 0 V = v(vcc)*(1 - u(v(vout_i) - 1.72))
Bboal bo_al 0 V = v(vcc)*(1 - u(v(vout_l) - 1.72))
Bbobl bo_bl 0 V = v(vcc)*(1 - u(v(vout_l) - 1.72))
Bboab bo_ab 0 V = v(vcc)*(1 - u(v(vout_b) - 1.72))
Bbobb bo_bb 0 V = v(vcc)*(1 - u(v(vout_b) - 1.72)) + v(glitch)
Bboan bo_an 0 V = v(vcc)*(1 - u(v(vout_n) - 1.72))
Bbobn bo_bn 0 V = v(vcc)*(1 - u(v(vout_n) - 1.72))
.end
