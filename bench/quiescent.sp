* niprail quiescent-current bench
.include ../spice/niprail.spice
.include ../spice/wire_loads.spice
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

xdut vcc_pin 0 vout vref iref_pin en sel_a sel_b tap_a tap_b niprail

.tran 0.1u 400u
.meas tran supply_a avg i(vmeter) from=300u to=400u
.meas tran reference_a avg i(viref) from=300u to=400u
.meas tran iq_ua param='1e6*(supply_a+reference_a)'
.meas tran vout_v avg v(vout) from=300u to=400u
.end
