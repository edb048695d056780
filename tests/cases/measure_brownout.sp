* brown-out measures: VOUT follows the bench's ramps; BO_A trips at 1.708 V
* and clears at 1.735 V, BO_B trips at 1.62 V and clears at 1.645 V, and
* the steps raise BO_A after 1.2 us and BO_B after 1.5 us
Vcc vcc 0 5
Vout vout 0 PWL(0 1.8 220u 1.8 230u 1.73 370u 1.66 375u 1.64 505u 1.575
+ 510u 1.55 520u 1.55 525u 1.58 715u 1.77 720u 1.8
+ 760u 1.8 760.01u 1.655 772u 1.655 772.01u 1.8
+ 800u 1.8 800.01u 1.57 812u 1.57 812.01u 1.8 850u 1.8)
Vboa bo_a 0 PWL(0 0 274u 0 274.1u 5 680u 5 680.1u 0 761.15u 0 761.25u 5 772.1u 5 772.2u 0 801u 0 801.1u 5 812.1u 5 812.2u 0)
Vbob bo_b 0 PWL(0 0 415u 0 415.1u 5 590u 5 590.1u 0 801.45u 0 801.55u 5 812.1u 5 812.2u 0)
.end
