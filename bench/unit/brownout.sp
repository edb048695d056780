niprail_brownout unit bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/niprail_brownout.spice
.param vdd=5.0
.csparam vdd={vdd}
.param step_a=1.655 step_b=1.57
.options method=gear noinit

* The leaf with its two pair tails, each two bias units in series on NB, as
* the unit array draws them
.subckt brownout VCC VSS VREF TAPA TAPB NB EN_H BO_A BO_B
Xleaf VCC VSS VREF TAPA TAPB NB EN_H TAILA TAILB BO_A BO_B niprail_brownout
XMTA1 TAILA NB TAILA_MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMTA2 TAILA_MID NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMTB1 TAILB NB TAILB_MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMTB2 TAILB_MID NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends brownout

* reference through 10 kohm, IREF into one bias unit for NB
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iref 0 nb 1u
XMB nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Vhigh high 0 {vdd}

* Each tap is the divider's Thevenin equivalent: 19/27 and 20/27 of VOUT
* behind 37.5 and 34.6 kohm (27 units of 6.67 kohm).

* slow fall and rise of VOUT through both thresholds, 0.24 mV/us
Vcc1 vcc1 0 {vdd}
Vout1 vout1 0 PWL(0 1.8 50u 1.8 1.05m 1.56 2.05m 1.8)
Ea1 ta1 0 vout1 0 {19/27}
Eb1 tb1 0 vout1 0 {20/27}
Ra1 ta1 tapa1 37.5k
Rb1 tb1 tapb1 34.6k
X1 vcc1 0 vref tapa1 tapb1 nb high bo_a1 bo_b1 brownout

* regulating, each tap pulled down by 0.4 V for 30 ns (5 ns edges), TAPA
* at 50 us and TAPB at 100 us, then TAPA for 250 ns at 150 us
Vcc2 vcc2 0 {vdd}
Vout2 vout2 0 1.8
Ea2 ta2 0 vout2 0 {19/27}
Eb2 tb2 0 vout2 0 {20/27}
Vpa2 ta2 pa2 PWL(0 0 50u 0 50.005u 0.4 50.035u 0.4 50.04u 0 150u 0 150.005u 0.4 150.255u 0.4 150.26u 0)
Vpb2 tb2 pb2 PWL(0 0 100u 0 100.005u 0.4 100.035u 0.4 100.04u 0)
Ra2 pa2 tapa2 37.5k
Rb2 pb2 tapb2 34.6k
X2 vcc2 0 vref tapa2 tapb2 nb high bo_a2 bo_b2 brownout

* disabled with NB shunted to VSS, as the bias mirror leaves it
Vcc3 vcc3 0 {vdd}
Vout3 vout3 0 1.8
Ea3 ta3 0 vout3 0 {19/27}
Eb3 tb3 0 vout3 0 {20/27}
Ra3 ta3 tapa3 37.5k
Rb3 tb3 tapb3 34.6k
X3 vcc3 0 vref tapa3 tapb3 0 0 bo_a3 bo_b3 brownout

* held off with NB present
X4 vcc2 0 vref tapa3 tapb3 nb 0 bo_a4 bo_b4 brownout

* enabled at 50 us with VOUT 20 mV under the lower threshold, NB arriving with EN_H
Vcc5 vcc5 0 {vdd}
Ven5 en5 0 PWL(0 0 50u 0 50.1u {vdd})
Iref5 0 nb5 PWL(0 0 50u 0 50.1u 1u)
XMB5 nb5 nb5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Vout5 vout5 0 1.6
Ea5 ta5 0 vout5 0 {19/27}
Eb5 tb5 0 vout5 0 {20/27}
Ra5 ta5 tapa5 37.5k
Rb5 tb5 tapb5 34.6k
X5 vcc5 0 vref tapa5 tapb5 nb5 en5 bo_a5 bo_b5 brownout

* VOUT stepping from 1.8 V to 50 mV below each falling threshold at 20 us
Vcc6 vcc6 0 {vdd}
Vout6 vout6 0 PWL(0 1.8 20u 1.8 20.01u {step_a})
Ea6 ta6 0 vout6 0 {19/27}
Ra6 ta6 tapa6 37.5k
X6 vcc6 0 vref tapa6 tapb3 nb high bo_a6 bo_b6 brownout
Vout7 vout7 0 PWL(0 1.8 20u 1.8 20.01u {step_b})
Eb7 tb7 0 vout7 0 {20/27}
Rb7 tb7 tapb7 34.6k
X7 vcc6 0 vref tapa3 tapb7 nb high bo_a7 bo_b7 brownout

.control
set num_threads=1
save v(vout1) v(bo_a1) v(bo_b1) i(vcc1) v(bo_a2) v(bo_b2) v(x2.xleaf.a_hold)
+ v(bo_a3) v(bo_b3) i(vcc3) v(bo_a4) v(bo_b4) v(bo_a5) v(bo_b5) v(bo_a6) v(bo_b7)
echo "running brown-out ramp"
tran 0.2u 2.05m 0 1u
let vhalf = vdd/2
let vhigh = 0.9*vdd

* thresholds from the ramp, read on the flags
meas tran fall_a find v(vout1) when v(bo_a1)=$&vhalf rise=1 td=10u
meas tran rise_a find v(vout1) when v(bo_a1)=$&vhalf fall=1 td=10u
meas tran fall_b find v(vout1) when v(bo_b1)=$&vhalf rise=1 td=10u
meas tran rise_b find v(vout1) when v(bo_b1)=$&vhalf fall=1 td=10u
let hysteresis_a = rise_a - fall_a
let hysteresis_b = rise_b - fall_b

* supply current while regulating, at the bottom of the ramp and disabled
meas tran icc_good avg i(vcc1) from=20u to=50u
meas tran icc_low avg i(vcc1) from=1.045m to=1.055m
meas tran icc_off avg i(vcc3) from=20u to=50u

* tap pulses
meas tran glitch_a max v(bo_a2) from=45u to=95u
meas tran glitch_b max v(bo_b2) from=95u to=145u
meas tran dip_a max v(bo_a2) from=145u to=195u
meas tran dip_hold_a min v(x2.xleaf.a_hold) from=145u to=195u
let glitch_a_ok = glitch_a lt 0.1*vdd
let glitch_b_ok = glitch_b lt 0.1*vdd
let dip_a_ok = dip_a lt 0.1*vdd

* flags while disabled, held off and at enable
meas tran off_a3 min v(bo_a3) from=1u to=2.05m
meas tran off_b3 min v(bo_b3) from=1u to=2.05m
meas tran off_a4 min v(bo_a4) from=1u to=2.05m
meas tran off_b4 min v(bo_b4) from=1u to=2.05m
meas tran enable_a min v(bo_a5) from=1u to=2.05m
meas tran enable_b min v(bo_b5) from=1u to=2.05m
let off_ok = (off_a3 gt vhigh) * (off_b3 gt vhigh) * (off_a4 gt vhigh) * (off_b4 gt vhigh)
let enable_ok = (enable_a gt vhigh) * (enable_b gt vhigh)

let icc_ua = -icc_good/1u
let icc_flagged_ua = -icc_low/1u
let icc_off_na = -icc_off/1n
echo "fall_a_v = $&fall_a"
echo "rise_a_v = $&rise_a"
echo "hysteresis_a_v = $&hysteresis_a"
echo "fall_b_v = $&fall_b"
echo "rise_b_v = $&rise_b"
echo "hysteresis_b_v = $&hysteresis_b"
echo "glitch_a_ok = $&glitch_a_ok"
echo "glitch_b_ok = $&glitch_b_ok"
echo "dip_a_ok = $&dip_a_ok"
echo "dip_hold_a_v = $&dip_hold_a"
echo "off_ok = $&off_ok"
echo "enable_ok = $&enable_ok"
echo "icc_ua = $&icc_ua"
echo "icc_flagged_ua = $&icc_flagged_ua"
echo "icc_off_na = $&icc_off_na"

* Step 50 mV below the thresholds just measured, so run again with new levels.
let level_a = fall_a - 0.05
let level_b = fall_b - 0.05
alterparam step_a = $&level_a
alterparam step_b = $&level_b
reset
echo "running brown-out steps to $&level_a and $&level_b V"
save v(bo_a6) v(bo_b7)
tran 10n 30u 0 50n
let vhalf = vdd/2
meas tran flag_a when v(bo_a6)=$&vhalf rise=1 td=1u
meas tran flag_b when v(bo_b7)=$&vhalf rise=1 td=1u
let delay_a_us = (flag_a - 20u)/1u
let delay_b_us = (flag_b - 20u)/1u
echo "delay_a_us = $&delay_a_us"
echo "delay_b_us = $&delay_b_us"
.endc
.end
