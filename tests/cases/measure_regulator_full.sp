* regulator measures: worst error in the full-load window; BO_B reaches
* only 4 V through the disable
.param vdd=5
Vout vout 0 PWL(0 1.79 299u 1.79 300u 1.8 499u 1.8 500u 1.76 541u 1.76 542u 1.8 699u 1.8 700u 1.93 701u 1.8 1000u 1.8)
Vtapa tap_a 0 1.2667
Vtapb tap_b 0 1.3333
Iref 0 iref 0.98u
Viref iref 0 0
Vboa bo_a 0 PWL(0 0 750.15u 0 750.2u 5 750.55u 5 750.6u 0)
Vbob bo_b 0 PWL(0 0 750.15u 0 750.2u 4 750.55u 4 750.6u 0)
.end
