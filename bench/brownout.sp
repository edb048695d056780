* niprail brown-out bench
.include ../spice/niprail.spice
.include sources.spice

* supply ramp, reference and enables
Vcc vcc 0 PWL(0 0 100u {vdd})
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset iref_set 0 PWL(0 0 1u 1u)
xiref vcc iref iref_set bench_iref
Ren vcc en 1k
Rsela sel_a 0 1k
Rselb sel_b 0 1k

* core load at 1 mA, taps and flags loaded alike
Iload vcc load_set PWL(0 0 10u 1m)
xload vout load_set 0 bench_load
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p
Cboa bo_a 0 0.5p
Cbob bo_b 0 0.5p
xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b niprail

* VOUT pulled down to FORCE through 0.1 ohm, sinking only. Once the sink
* passes the current limit, VOUT follows FORCE within a few millivolts.
* Slow ramps at 0.5 mV/us through the falling thresholds and 1 mV/us
* through the rising ones, then steps 50 mV below each nominal threshold.
Vforce force 0 PWL(0 1.9 220u 1.9 230u 1.73 370u 1.66 375u 1.64 505u 1.575
+ 510u 1.55 520u 1.55 525u 1.58 715u 1.77 720u 1.9
+ 760u 1.9 760.01u 1.655 772u 1.655 772.01u 1.9
+ 800u 1.9 800.01u 1.57 812u 1.57 812.01u 1.9 850u 1.9)
Bsink vout 0 I = 5*(v(vout) - v(force) + sqrt((v(vout) - v(force))*(v(vout) - v(force)) + 1e-8))

* Gear integration: the trapezoidal rule rings on the flags once the
* current limit holds VOUT, and the run then crawls
.options method=gear

.control
set num_threads=1
save v(vout) v(bo_a) v(bo_b) v(vcc)
tran 0.5u 850u
set wr_singlescale
set wr_vecnames
wrdata brownout_curve.txt v(vout) v(bo_a) v(bo_b)
meas tran vcc_final find v(vcc) at=849u
let vhalf = vcc_final/2

* thresholds at VOUT, read where each flag crosses VCC/2
meas tran fall_at when v(bo_a)=$&vhalf rise=1 from=225u
meas tran fall_bt when v(bo_b)=$&vhalf rise=1 from=225u
meas tran rise_at when v(bo_a)=$&vhalf fall=1 from=520u
meas tran rise_bt when v(bo_b)=$&vhalf fall=1 from=520u
meas tran fall_a_v find v(vout) at=$&fall_at
meas tran fall_b_v find v(vout) at=$&fall_bt
meas tran rise_a_v find v(vout) at=$&rise_at
meas tran rise_b_v find v(vout) at=$&rise_bt
let threshold_error_mv = 1000*max(abs(fall_a_v - 1.705), abs(fall_b_v - 1.62))
let hysteresis_a_mv = 1000*(rise_a_v - fall_a_v)
let hysteresis_b_mv = 1000*(rise_b_v - fall_b_v)
let hysteresis_min_mv = min(hysteresis_a_mv, hysteresis_b_mv)
let hysteresis_max_mv = max(hysteresis_a_mv, hysteresis_b_mv)

* response to the steps
meas tran respond_at when v(bo_a)=$&vhalf rise=1 from=760u
meas tran respond_bt when v(bo_b)=$&vhalf rise=1 from=800u
let response_us = 1e6*max(respond_at - 760u, respond_bt - 800u)

* lowest VOUT of each step, to confirm its depth
meas tran step_a_v min v(vout) from=761u to=772u
meas tran step_b_v min v(vout) from=801u to=812u
print fall_a_v fall_b_v rise_a_v rise_b_v threshold_error_mv hysteresis_min_mv hysteresis_max_mv response_us step_a_v step_b_v
.endc
.end
