* niprail start-up bench
.include ../spice/niprail.spice
.include sources.spice

* one supply ramp for every case
Vcc vcc 0 PWL(0 0 100u {vdd})
Vref vref_src 0 1.2
Rref vref_src vref 10k
Ren_tied vcc en_tied 1k
Ven_late en_late_src 0 PWL(0 0 150u 0 150.1u {vdd})
Ren_late en_late_src en_late 1k
Rsel sel 0 1k

* tied: EN tied to the ramp, 0.1 mA
Iset_t set_t 0 PWL(0 0 1u 1u)
xiref_t vcc iref_t set_t bench_iref
Iload_t vcc load_t 0.1m
xload_t vout_t load_t 0 bench_load
Cload_t vout_t 0 200p
xdut_t vcc 0 vout_t vref iref_t en_tied sel sel tap_at tap_bt bo_at bo_bt niprail
Ctap_at tap_at 0 0.5p
Ctap_bt tap_bt 0 0.5p
Cbo_at bo_at 0 0.5p
Cbo_bt bo_bt 0 0.5p

* idle: EN tied to the ramp, no load
Iset_i set_i 0 PWL(0 0 1u 1u)
xiref_i vcc iref_i set_i bench_iref
Cload_i vout_i 0 200p
xdut_i vcc 0 vout_i vref iref_i en_tied sel sel tap_ai tap_bi bo_ai bo_bi niprail
Ctap_ai tap_ai 0 0.5p
Ctap_bi tap_bi 0 0.5p
Cbo_ai bo_ai 0 0.5p
Cbo_bi bo_bi 0 0.5p

* late: EN raised 50 us after the ramp, 5 mA
Iset_l set_l 0 PWL(0 0 1u 1u)
xiref_l vcc iref_l set_l bench_iref
Iload_l vcc load_l 5m
xload_l vout_l load_l 0 bench_load
Cload_l vout_l 0 200p
xdut_l vcc 0 vout_l vref iref_l en_late sel sel tap_al tap_bl bo_al bo_bl niprail
Ctap_al tap_al 0 0.5p
Ctap_bl tap_bl 0 0.5p
Cbo_al bo_al 0 0.5p
Cbo_bl bo_bl 0 0.5p

* bias late: IREF arrives 50 us after the ramp, EN tied, 0.1 mA
Iset_b set_b 0 PWL(0 0 150u 0 151u 1u)
xiref_b vcc iref_b set_b bench_iref
Iload_b vcc load_b 0.1m
xload_b vout_b load_b 0 bench_load
Cload_b vout_b 0 200p
xdut_b vcc 0 vout_b vref iref_b en_tied sel sel tap_ab tap_bb bo_ab bo_bb niprail
Ctap_ab tap_ab 0 0.5p
Ctap_bb tap_bb 0 0.5p
Cbo_ab bo_ab 0 0.5p
Cbo_bb bo_bb 0 0.5p

* no bias: IREF absent, EN tied, 0.1 mA
xiref_n vcc iref_n set_n bench_iref
Rset_n set_n 0 1g
Iload_n vcc load_n 0.1m
xload_n vout_n load_n 0 bench_load
Cload_n vout_n 0 200p
xdut_n vcc 0 vout_n vref iref_n en_tied sel sel tap_an tap_bn bo_an bo_bn niprail
Ctap_an tap_an 0 0.5p
Ctap_bn tap_bn 0 0.5p
Cbo_an bo_an 0 0.5p
Cbo_bn bo_bn 0 0.5p

.control
tran 0.1u 400u
meas tran final_t avg v(vout_t) from=380u to=400u
meas tran final_i avg v(vout_i) from=380u to=400u
meas tran final_l avg v(vout_l) from=380u to=400u
meas tran final_b avg v(vout_b) from=380u to=400u
let level_t = 0.95*final_t
let level_i = 0.95*final_i
let level_l = 0.95*final_l
let level_b = 0.95*final_b
meas tran reach_t when v(vout_t)=$&level_t cross=last
meas tran reach_i when v(vout_i)=$&level_i cross=last
meas tran reach_l when v(vout_l)=$&level_l cross=last
meas tran reach_b when v(vout_b)=$&level_b cross=last
meas tran peak_t max v(vout_t)
meas tran peak_i max v(vout_i)
meas tran peak_l max v(vout_l)
meas tran peak_b max v(vout_b)
meas tran no_bias_v max v(vout_n)
* settle times from enable: the ramp start, or EN's late edge
let settle_us = 1e6*max(max(reach_t, reach_i), max(reach_l - 150u, reach_b))
let peak_v = max(max(peak_t, peak_i), max(peak_l, peak_b))
print settle_us peak_v

* brown-out flags: both high while held off, disabled or below 1.6 V
* (the no-bias case stays held off), low once VOUT has settled
meas tran vcc_final find v(vcc) at=399u
let vhalf = vcc_final/2
let rail = v(vcc) + 1e-3
let held_t = (v(bo_at) + v(bo_bt) - abs(v(bo_at) - v(bo_bt)))/(2*rail)
let held_i = (v(bo_ai) + v(bo_bi) - abs(v(bo_ai) - v(bo_bi)))/(2*rail)
let held_l = (v(bo_al) + v(bo_bl) - abs(v(bo_al) - v(bo_bl)))/(2*rail)
let held_b = (v(bo_ab) + v(bo_bb) - abs(v(bo_ab) - v(bo_bb)))/(2*rail)
let held_n = (v(bo_an) + v(bo_bn) - abs(v(bo_an) - v(bo_bn)))/(2*rail)
meas tran rise_t when v(vout_t)=1.6 rise=1
meas tran rise_i when v(vout_i)=1.6 rise=1
meas tran rise_l when v(vout_l)=1.6 rise=1
meas tran rise_b when v(vout_b)=1.6 rise=1
meas tran held_min_t min held_t from=40u to=$&rise_t
meas tran held_min_i min held_i from=40u to=$&rise_i
meas tran held_min_l min held_l from=40u to=$&rise_l
meas tran held_min_b min held_b from=40u to=$&rise_b
meas tran held_min_n min held_n from=40u to=400u
let bo_held_min = min(min(min(held_min_t, held_min_i), min(held_min_l, held_min_b)), held_min_n)

* the last fall of the later flag, after VOUT last entered the window
meas tran settled_t when v(vout_t)=1.71 cross=last
meas tran settled_i when v(vout_i)=1.71 cross=last
meas tran settled_l when v(vout_l)=1.71 cross=last
meas tran settled_b when v(vout_b)=1.71 cross=last
meas tran clear_at when v(bo_at)=$&vhalf fall=last
meas tran clear_bt when v(bo_bt)=$&vhalf fall=last
meas tran clear_ai when v(bo_ai)=$&vhalf fall=last
meas tran clear_bi when v(bo_bi)=$&vhalf fall=last
meas tran clear_al when v(bo_al)=$&vhalf fall=last
meas tran clear_bl when v(bo_bl)=$&vhalf fall=last
meas tran clear_ab when v(bo_ab)=$&vhalf fall=last
meas tran clear_bb when v(bo_bb)=$&vhalf fall=last
let clear_t = max(clear_at, clear_bt)
let clear_i = max(clear_ai, clear_bi)
let clear_l = max(clear_al, clear_bl)
let clear_b = max(clear_ab, clear_bb)
let bo_clear_us = 1e6*max(max(clear_t - settled_t, clear_i - settled_i), max(clear_l - settled_l, clear_b - settled_b))

* any flag after it cleared, as a fraction of VCC
let after_t = clear_t + 1u
let after_i = clear_i + 1u
let after_l = clear_l + 1u
let after_b = clear_b + 1u
let flag_t = (v(bo_at) + v(bo_bt) + abs(v(bo_at) - v(bo_bt)))/(2*rail)
let flag_i = (v(bo_ai) + v(bo_bi) + abs(v(bo_ai) - v(bo_bi)))/(2*rail)
let flag_l = (v(bo_al) + v(bo_bl) + abs(v(bo_al) - v(bo_bl)))/(2*rail)
let flag_b = (v(bo_ab) + v(bo_bb) + abs(v(bo_ab) - v(bo_bb)))/(2*rail)
meas tran late_flag_t max flag_t from=$&after_t to=400u
meas tran late_flag_i max flag_i from=$&after_i to=400u
meas tran late_flag_l max flag_l from=$&after_l to=400u
meas tran late_flag_b max flag_b from=$&after_b to=400u
let bo_settled_max = max(max(late_flag_t, late_flag_i), max(late_flag_l, late_flag_b))
print bo_held_min bo_clear_us bo_settled_max
.endc
.end
