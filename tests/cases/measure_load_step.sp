* load-step measures: 1.802 V light, a 60 mV dip, a release peak of 1.88 V;
* BO_A flags through the dip, BO_B stays low
.param vdd=5
Vout vout 0 PWL(0 1.802 320u 1.802 321u 1.742 322u 1.802 420u 1.802 421u 1.88 422u 1.802 500u 1.802)
Vboa bo_a 0 PWL(0 0 321u 0 321.1u 5 322u 5 322.1u 0)
Vbob bo_b 0 0
.end
