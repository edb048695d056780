* start-up measures: the late-IREF case is the slowest
Vt vout_t 0 PWL(0 0 40u 1.8 400u 1.8)
Vi vout_i 0 PWL(0 0 30u 1.8 400u 1.8)
Vl vout_l 0 PWL(0 0 150u 0 170u 1.8 400u 1.8)
Vb vout_b 0 PWL(0 0 150u 0 250u 1.8 400u 1.8)
Vn vout_n 0 PWL(0 0 100u 0.2 400u 0.2)
.end
