niprail_control unit bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/niprail_control.spice
.param vdd=5.0
.csparam vdd={vdd}
* Use gear integration, because trapezoidal leaves a slowly decaying error current in the settled supply reading.
.options method=gear noinit

* supplies
Vcc1 vcc1 0 {vdd}
Vcc2 vcc2 0 {vdd}
Vhigh high 0 {vdd}

* inputs through 1 kohm with 100 ns edges, 4 us a state
* SEL_B, SEL_A, EN and OK count the 16 states, then EN and OK toggle alone.
* OK moves 1 us into a state so that it never switches with EN.
Ven en_src 0 PWL(0 0 15.95u 0 16.05u {vdd} 31.95u {vdd} 32.05u 0 47.95u 0 48.05u {vdd} 63.95u {vdd} 64.05u 0 67.95u 0 68.05u {vdd})
Vok ok_src 0 PWL(0 0 32.95u 0 33.05u {vdd} 72.95u {vdd} 73.05u 0 76.95u 0 77.05u {vdd})
Vsela sela_src 0 PULSE(0 {vdd} 7.95u 100n 100n 7.9u 16u)
Vselb selb_src 0 PULSE(0 {vdd} 3.95u 100n 100n 3.9u 8u)
Ren en_src en 1k
Rok ok_src ok 1k
Rsela sela_src sel_a 1k
Rselb selb_src sel_b 1k

* divider taps, 40 kohm source, comparator load
Vtapa tapa_src 0 1.27
Vtapb tapb_src 0 1.33
Rtapa tapa_src tapa 40k
Rtapb tapb_src tapb 40k
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p

* EN_H enables, EN_B discharge, EN_REF switch and supervisor
XLH1 0 en_h 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLH2 0 en_h 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLH3 0 en_h 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLH4 vcc1 en_h vcc1 vcc1 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLH5 vcc1 en_h vcc1 vcc1 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLH6 vcc1 en_h vcc1 vcc1 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLB 0 en_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLR1 0 en_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLR2 0 en_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

X1 vcc1 0 en ok sel_a sel_b tapa tapb tap_a tap_b en_ref en_h en_b niprail_control

* closed switches, ideal taps, 10 uA drawn
Vtapa2 tapa2 0 1.27
Vtapb2 tapb2 0 1.33
Itapa2 tap_a2 0 10u
Itapb2 tap_b2 0 10u
X2 vcc2 0 high high high high tapa2 tapb2 tap_a2 tap_b2 en_ref2 en_h2 en_b2 niprail_control

* open switches, ideal taps
Vtapa3 tapa3 0 1.27
Vtapb3 tapb3 0 1.33
X3 vcc2 0 high high 0 0 tapa3 tapb3 tap_a3 tap_b3 en_ref3 en_h3 en_b3 niprail_control

.control
set num_threads=1
save v(en_src) v(ok_src) v(sela_src) v(selb_src) v(en_ref) v(en_b) v(en_h) v(tapa) v(tapb) v(tap_a) v(tap_b) i(vcc1) v(tapa2) v(tap_a2) v(tapb2) v(tap_b2) i(vtapa3) i(vtapb3)
echo "running control transient"
tran 10n 80u

* EN_B against EN_H at mid-supply, five edges
let vhalf = vdd/2
let vlow = 0.1*vdd
let vhigh = 0.9*vdd
meas tran hold1 when v(en_b)=$&vhalf cross=1
meas tran high1 when v(en_h)=$&vhalf cross=1
meas tran hold2 when v(en_b)=$&vhalf cross=2
meas tran high2 when v(en_h)=$&vhalf cross=2
meas tran hold3 when v(en_b)=$&vhalf cross=3
meas tran high3 when v(en_h)=$&vhalf cross=3
meas tran hold4 when v(en_b)=$&vhalf cross=4
meas tran high4 when v(en_h)=$&vhalf cross=4
meas tran hold5 when v(en_b)=$&vhalf cross=5
meas tran high5 when v(en_h)=$&vhalf cross=5
let lags = unitvec(5)
let lags[0] = high1 - hold1
let lags[1] = high2 - hold2
let lags[2] = high3 - hold3
let lags[3] = high4 - hold4
let lags[4] = high5 - hold5
let order_ns = vecmin(lags)/1n
let order_ok = order_ns gt 0

* edge times, 10 to 90 %
meas tran h_rise trig v(en_h) val=$&vlow rise=1 targ v(en_h) val=$&vhigh rise=1
meas tran h_fall trig v(en_h) val=$&vhigh fall=1 targ v(en_h) val=$&vlow fall=1
meas tran b_rise trig v(en_b) val=$&vlow rise=1 targ v(en_b) val=$&vhigh rise=1
meas tran b_fall trig v(en_b) val=$&vhigh fall=1 targ v(en_b) val=$&vlow fall=1
let edges = unitvec(4)
let edges[0] = h_rise
let edges[1] = h_fall
let edges[2] = b_rise
let edges[3] = b_fall
let edge_ns = vecmax(edges)/1n
echo "order_ns = $&order_ns"
echo "order_ok = $&order_ok"
echo "edge_ns = $&edge_ns"

* check every state 3.9 us after it starts
linearize v(en_src) v(ok_src) v(sela_src) v(selb_src) v(en_ref) v(en_b) v(en_h) v(tapa) v(tapb) v(tap_a) v(tap_b) i(vcc1) v(tapa2) v(tap_a2) v(tapb2) v(tap_b2) i(vtapa3) i(vtapb3)
let vhalf = vdd/2
let errors = 0
let peak = 0
let k = 0
while k < 20
  let i = (4u*k + 3.9u)/10n
  let en = v(en_src)[i] gt vhalf
  let ok = v(ok_src)[i] gt vhalf
  let sa = v(sela_src)[i] gt vhalf
  let sb = v(selb_src)[i] gt vhalf
  let on = en*ok
  let bad = (abs(v(en_ref)[i] - en*vdd) gt 0.05*vdd) + (abs(v(en_b)[i] - (1-on)*vdd) gt 0.05*vdd) + (abs(v(en_h)[i] - on*vdd) gt 0.05*vdd)
  let bad = bad + (abs(v(tap_a)[i] - on*sa*v(tapa)[i]) gt 5m) + (abs(v(tap_b)[i] - on*sb*v(tapb)[i]) gt 5m)
  if bad > 0
    echo "state $&k wrong: en $&en ok $&ok sel_a $&sa sel_b $&sb"
  end
  let errors = errors + bad
  if abs(i(vcc1)[i]) > peak
    let peak = abs(i(vcc1)[i])
  end
  let k = k + 1
end
let truth_ok = errors eq 0
echo "truth_errors = $&errors"
echo "truth_ok = $&truth_ok"

* static current, on-resistance and open leakage at the end
let last = length(v(tapa2)) - 1
let static_na = peak/1n
let ron_a_ohm = (v(tapa2)[last] - v(tap_a2)[last])/10u
let ron_b_ohm = (v(tapb2)[last] - v(tap_b2)[last])/10u
let leak_a_na = abs(i(vtapa3)[last])/1n
let leak_b_na = abs(i(vtapb3)[last])/1n
echo "static_na = $&static_na"
echo "ron_a_ohm = $&ron_a_ohm"
echo "ron_b_ohm = $&ron_b_ohm"
echo "leak_a_na = $&leak_a_na"
echo "leak_b_na = $&leak_b_na"
.endc
.end
