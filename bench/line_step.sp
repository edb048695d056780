* niprail supply-step bench
.include ../spice/niprail.spice
.include sources.spice

* One regulator on its own supply, stepped 4.5 to 5.5 V and back with a given edge
.subckt line_case vcc vout load=0.1m edge=1u
Vcc vcc 0 PWL(0 0 100u 4.5 300u 4.5 {300u+edge} 5.5 400u 5.5 {400u+edge} 4.5)
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset iref_set 0 PWL(0 0 1u 1u)
xiref vcc iref iref_set bench_iref
Ren vcc en 1k
Rsela sel_a 0 1k
Rselb sel_b 0 1k
Iload vcc load_set PWL(0 0 10u {load})
xload vout load_set 0 bench_load
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p
xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b niprail
.ends line_case

* 1 us edges, where the supervisor must hold, and 10 us edges, the load's own edge
xfast_light vcc_fl vout_fl line_case load=0.1m edge=1u
xfast_full vcc_ff vout_ff line_case load=5m edge=1u
xslow_light vcc_sl vout_sl line_case load=0.1m edge=10u
xslow_full vcc_sf vout_sf line_case load=5m edge=10u

.control
set num_threads=1
save v(vout_fl) v(vout_ff) v(vout_sl) v(vout_sf) v(vcc_fl) v(vcc_ff)
+ v(xfast_light.xdut.xcore.en_h) v(xfast_full.xdut.xcore.en_h)
tran 0.1u 520u

* enabled through the fast steps, EN_H above mid-supply from before the first edge
let margin_light = v(xfast_light.xdut.xcore.en_h) - 0.5*v(vcc_fl)
let margin_full = v(xfast_full.xdut.xcore.en_h) - 0.5*v(vcc_ff)
meas tran hold_light min margin_light from=250u to=520u
meas tran hold_full min margin_full from=250u to=520u
let enabled = (hold_light gt 0) and (hold_full gt 0)

* output window with 10 us edges, and the deviation with 1 us edges
meas tran slow_light_min min v(vout_sl) from=250u to=520u
meas tran slow_full_min min v(vout_sf) from=250u to=520u
meas tran slow_light_max max v(vout_sl) from=250u to=520u
meas tran slow_full_max max v(vout_sf) from=250u to=520u
meas tran fast_light_min min v(vout_fl) from=250u to=520u
meas tran fast_full_min min v(vout_ff) from=250u to=520u
meas tran fast_light_max max v(vout_fl) from=250u to=520u
meas tran fast_full_max max v(vout_ff) from=250u to=520u
let vout_min_v = min(slow_light_min, slow_full_min)
let vout_max_v = max(slow_light_max, slow_full_max)
let fast_min_v = min(fast_light_min, fast_full_min)
let fast_max_v = max(fast_light_max, fast_full_max)
print enabled vout_min_v vout_max_v fast_min_v fast_max_v
.endc
.end
