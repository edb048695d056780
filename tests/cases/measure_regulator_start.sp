* regulator measures: worst error in the start window; BO_A blips to 0.2 V
* at 320 us, both flags high through the disable
.param vdd=5
Vout vout 0 PWL(0 1.84 299u 1.84 300u 1.8 499u 1.8 500u 1.79 541u 1.79 542u 1.8 599u 1.8 600u 1.92 601u 1.8 1000u 1.8)
Vtapa tap_a 0 1.2667
Vtapb tap_b 0 1.3333
Iref 0 iref 1.02u
Viref iref 0 0
Vboa bo_a 0 PWL(0 0 320u 0 320.1u 0.2 321u 0.2 321.1u 0 750.15u 0 750.2u 5 750.55u 5 750.6u 0)
Vbob bo_b 0 PWL(0 0 750.15u 0 750.2u 5 750.55u 5 750.6u 0)
.end
