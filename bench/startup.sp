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
xdut_t vcc 0 vout_t vref iref_t en_tied sel sel tap_at tap_bt niprail
Ctap_at tap_at 0 0.5p
Ctap_bt tap_bt 0 0.5p

* idle: EN tied to the ramp, no load
Iset_i set_i 0 PWL(0 0 1u 1u)
xiref_i vcc iref_i set_i bench_iref
Cload_i vout_i 0 200p
xdut_i vcc 0 vout_i vref iref_i en_tied sel sel tap_ai tap_bi niprail
Ctap_ai tap_ai 0 0.5p
Ctap_bi tap_bi 0 0.5p

* late: EN raised 50 us after the ramp, 5 mA
Iset_l set_l 0 PWL(0 0 1u 1u)
xiref_l vcc iref_l set_l bench_iref
Iload_l vcc load_l 5m
xload_l vout_l load_l 0 bench_load
Cload_l vout_l 0 200p
xdut_l vcc 0 vout_l vref iref_l en_late sel sel tap_al tap_bl niprail
Ctap_al tap_al 0 0.5p
Ctap_bl tap_bl 0 0.5p

* bias late: IREF arrives 50 us after the ramp, EN tied, 0.1 mA
Iset_b set_b 0 PWL(0 0 150u 0 151u 1u)
xiref_b vcc iref_b set_b bench_iref
Iload_b vcc load_b 0.1m
xload_b vout_b load_b 0 bench_load
Cload_b vout_b 0 200p
xdut_b vcc 0 vout_b vref iref_b en_tied sel sel tap_ab tap_bb niprail
Ctap_ab tap_ab 0 0.5p
Ctap_bb tap_bb 0 0.5p

* no bias: IREF absent, EN tied, 0.1 mA
xiref_n vcc iref_n set_n bench_iref
Rset_n set_n 0 1g
Iload_n vcc load_n 0.1m
xload_n vout_n load_n 0 bench_load
Cload_n vout_n 0 200p
xdut_n vcc 0 vout_n vref iref_n en_tied sel sel tap_an tap_bn niprail
Ctap_an tap_an 0 0.5p
Ctap_bn tap_bn 0 0.5p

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
.endc
.end
