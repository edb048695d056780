niprail_supervisor unit bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/niprail_supervisor.spice
.param vdd=5.0
.csparam vdd={vdd}
* Use gear integration, because trapezoidal leaves a slowly decaying error current in the settled supply reading.
.options method=gear noinit

* The detector's four bias units sit in the unit row, so they are drawn here.

* reference, 10 kohm source
Vref vref_src 0 1.2
Rref vref_src vref 10k

* ramp, hold, then slow fall and rise through both thresholds
Vcc1 vcc1 0 PWL(0 0 100u {vdd} 300u {vdd} 350u 3.9 5.85m 2.8 11.85m 4.0)
Iref1 0 nbias1 1u
XMB1 nbias1 nbias1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
X1 vcc1 0 vref nbias1 vcc1 ok1 det1 niprail_supervisor
XMD1 det1 nbias1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=52 L=4 nf=4 ad=7.54 as=9.425 pd=33.16 ps=39.87

* IREF absent, fast ramp to 5.5 V then slowly down
Vcc2 vcc2 0 PWL(0 0 100u 5.5 300u 5.5 11.85m 0)
XMB2 nbias2 nbias2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
X2 vcc2 0 vref nbias2 vcc2 ok2 det2 niprail_supervisor
XMD2 det2 nbias2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=52 L=4 nf=4 ad=7.54 as=9.425 pd=33.16 ps=39.87

* disabled with IREF present
Vcc3 vcc3 0 {vdd}
X3 vcc3 0 vref nbias1 0 ok3 det3 niprail_supervisor
XMD3 det3 nbias1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=52 L=4 nf=4 ad=7.54 as=9.425 pd=33.16 ps=39.87

* IREF 50 us after the ramp
Vcc4 vcc4 0 PWL(0 0 100u {vdd})
Iref4 0 nbias4 PWL(0 0 150u 0 151u 1u)
XMB4 nbias4 nbias4 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
X4 vcc4 0 vref nbias4 vcc4 ok4 det4 niprail_supervisor
XMD4 det4 nbias4 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=52 L=4 nf=4 ad=7.54 as=9.425 pd=33.16 ps=39.87

* IREF ramped slowly at full supply
Vcc5 vcc5 0 {vdd}
Iref5 0 nbias5 PWL(0 0 500u 0 5.5m 1u)
XMB5 nbias5 nbias5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
X5 vcc5 0 vref nbias5 vcc5 ok5 det5 niprail_supervisor
XMD5 det5 nbias5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=52 L=4 nf=4 ad=7.54 as=9.425 pd=33.16 ps=39.87

.control
set num_threads=1
save v(vcc1) v(ok1) v(ok2) v(ok3) v(vcc4) v(ok4) v(vcc5) v(ok5) i(vcc1) i(vcc2) i(vcc3)
echo "running supervisor transient"
tran 2u 11.85m

* thresholds from the slow fall and rise
* The 0.1 V offset keeps the crossing off t = 0, where OK and VCC are both zero.
let okhalf = v(ok1) - 0.5*v(vcc1) - 0.1
meas tran fall_time when okhalf=0 fall=1 td=350u
meas tran rise_time when okhalf=0 rise=1 td=5.85m
meas tran vcc_fall find v(vcc1) at=fall_time
meas tran vcc_rise find v(vcc1) at=rise_time
let hysteresis = vcc_rise - vcc_fall

* OK during the first ramp, up to 2.4 V
let ramp_end = 100u*2.4/vdd
meas tran ramp_ok_max max v(ok1) from=0 to=$&ramp_end

* supply currents, settled
meas tran icc_full avg i(vcc1) from=200u to=300u
meas tran icc_none avg i(vcc2) from=200u to=300u
meas tran icc_off avg i(vcc3) from=200u to=300u
meas tran ok_none_max max v(ok2) from=0 to=11.85m
meas tran ok_off_max max v(ok3) from=0 to=11.85m

* late and slow IREF
let okhalf4 = v(ok4) - 0.5*v(vcc4) - 0.1
meas tran late_time when okhalf4=0 rise=1
let okhalf5 = v(ok5) - 0.5*v(vcc5) - 0.1
meas tran trip_time when okhalf5=0 rise=1
* Iref5 rises 1 uA in 5 ms from 500 us.
let trip_current = 1u*(trip_time - 500u)/5m

let icc_ua = -icc_full/1u
let icc_no_iref_ua = -icc_none/1u
let icc_off_na = -icc_off/1n
* OK counts as low below 0.5 V, under the switching point of the control NAND above 1 V of VCC.
let no_iref_low = ok_none_max lt 0.5
let off_low = ok_off_max lt 0.5
let late_iref_delay_us = (late_time - 150u)/1u
let late_iref_ok = (late_time gt 150u) * (late_time lt 200u)
let iref_trip_ua = trip_current/1u
echo "vcc_rise_v = $&vcc_rise"
echo "vcc_fall_v = $&vcc_fall"
echo "hysteresis_v = $&hysteresis"
echo "icc_ua = $&icc_ua"
echo "icc_no_iref_ua = $&icc_no_iref_ua"
echo "icc_off_na = $&icc_off_na"
echo "ramp_ok_max_v = $&ramp_ok_max"
echo "no_iref_low = $&no_iref_low"
echo "off_low = $&off_low"
echo "late_iref_ok = $&late_iref_ok"
echo "late_iref_delay_us = $&late_iref_delay_us"
echo "iref_trip_ua = $&iref_trip_ua"
.endc
.end
