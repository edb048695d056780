* short measures: a 90 mA spike, 15.05 mA settled with 0.2 mA of ripple, 16 mA
* after the first microsecond, VOUT above 1.89 V until 403.857 us and peaking
* at 1.92 V
Vout vout 0 PWL(0 1.8 300u 1.8 300.01u 0.015 400u 0.015 402u 1.8 403u 1.92 405u 1.85 410u 1.8 500u 1.8)
Vdrive drive 0 PWL(0 0 300u 0 300.005u 0.09 300.5u 0.02 301u 0.012 302u 0.016 310u 0.015 385u 0.015 390u 0.0152 395u 0.015 400u 0.015 400.01u 0)
Vshort drive short 0
Rshort short 0 1
.end
