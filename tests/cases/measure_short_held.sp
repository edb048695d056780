* short measures: VOUT held at 1 V after the release, never back in the window
Vout vout 0 PWL(0 1.8 300u 1.8 300.01u 0.015 400u 0.015 401u 1.0 500u 1.0)
Vdrive drive 0 PWL(0 0 300u 0 300.01u 0.015 400u 0.015 400.01u 0)
Vshort drive short 0
Rshort short 0 1
.end
