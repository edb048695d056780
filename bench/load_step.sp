* niprail load-step bench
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

* core load: 0.1 to 5 mA and back, 10 us edges
Iload vcc load_set PWL(0 0 10u 0.1m 300u 0.1m 310u 5m 400u 5m 410u 0.1m)
xload vout load_set 0 bench_load
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p
Cboa bo_a 0 0.5p
Cbob bo_b 0 0.5p

xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b niprail

.tran 0.05u 500u
.meas tran v_light avg v(vout) from=280u to=300u
.meas tran v_step_min min v(vout) from=300u to=400u
.meas tran undershoot_mv param='1000*(v_light-v_step_min)'
.meas tran peak_v max v(vout) from=300u to=500u
* brown-out flags through the step, as a fraction of VCC: BO_B must stay
* low, while BO_A follows VOUT against its own threshold
.meas tran bo_b_step max v(bo_b) from=290u to=500u
.meas tran bo_a_step max v(bo_a) from=290u to=500u
.meas tran bo_b_flag param='bo_b_step/vdd'
.meas tran bo_a_flag param='bo_a_step/vdd'
.end
