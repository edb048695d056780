* niprail quiescent-current bench
.include ../spice/niprail.spice
.include sources.spice

* supply ramp, reference and enables; the DUT's pins are metered
Vcc vcc 0 PWL(0 0 100u {vdd})
Vmeter vcc vcc_pin 0
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset iref_set 0 PWL(0 0 1u 1u)
xiref vcc iref iref_set bench_iref
Viref iref iref_pin 0
Ren vcc en 1k
Rsela sel_a 0 1k
Rselb sel_b 0 1k
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p

xdut vcc_pin 0 vout vref iref_pin en sel_a sel_b tap_a tap_b bo_a bo_b niprail

* shutdown: a second regulator with EN held low, its pins metered alike
Vmeter_off vcc vcc_off 0
Iset_off iref_set_off 0 PWL(0 0 1u 1u)
xiref_off vcc iref_off iref_set_off bench_iref
Viref_off iref_off iref_pin_off 0
Ren_off en_off 0 1k
Cload_off vout_off 0 200p
Ctapa_off tap_a_off 0 0.5p
Ctapb_off tap_b_off 0 0.5p
xdut_off vcc_off 0 vout_off vref iref_pin_off en_off sel_a sel_b tap_a_off tap_b_off bo_a_off bo_b_off niprail

* full load: a third regulator at 5 mA, its pins and its load metered
Vmeter_full vcc vcc_full 0
Iset_full iref_set_full 0 PWL(0 0 1u 1u)
xiref_full vcc iref_full iref_set_full bench_iref
Viref_full iref_full iref_pin_full 0
Iload_full vcc load_set_full PWL(0 0 10u 5m)
Vload_full vout_full load_full 0
xload_full load_full load_set_full 0 bench_load
Cload_full vout_full 0 200p
Ctapa_full tap_a_full 0 0.5p
Ctapb_full tap_b_full 0 0.5p
xdut_full vcc_full 0 vout_full vref iref_pin_full en sel_a sel_b tap_a_full tap_b_full bo_a_full bo_b_full niprail

.tran 0.1u 400u
.meas tran supply_a avg i(vmeter) from=300u to=400u
.meas tran reference_a avg i(viref) from=300u to=400u
.meas tran iq_ua param='1e6*(supply_a+reference_a)'
.meas tran vout_v avg v(vout) from=300u to=400u
.meas tran supply_off_a avg i(vmeter_off) from=300u to=400u
.meas tran reference_off_a avg i(viref_off) from=300u to=400u
.meas tran shutdown_ua param='1e6*(supply_off_a+reference_off_a)'
.meas tran vout_off_v max v(vout_off) from=300u to=400u
.meas tran supply_full_a avg i(vmeter_full) from=300u to=400u
.meas tran reference_full_a avg i(viref_full) from=300u to=400u
.meas tran load_full_a avg i(vload_full) from=300u to=400u
.meas tran loaded_supply_ua param='1e6*(supply_full_a+reference_full_a-load_full_a)'
.meas tran load_full_ma param='1e3*load_full_a'
.end
