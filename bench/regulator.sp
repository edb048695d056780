* niprail regulator bench
.include ../spice/niprail.spice
.include sources.spice

* supply ramp, reference and enables
Vcc vcc 0 PWL(0 0 100u {vdd})
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset iref_set 0 PWL(0 0 1u 1u)
xiref vcc iref iref_set bench_iref
Viref iref iref_pin 0
Ven en_src 0 PWL(0 0 100u {vdd} 750u {vdd} 750.1u 0 750.5u 0 750.6u {vdd})
Ren en_src en 1k
Vsela sela_src 0 PWL(0 0 300u 0 300.1u {vdd} 700u {vdd} 700.1u 0)
Rsela sela_src sel_a 1k
Vselb selb_src 0 PWL(0 0 350u 0 350.1u {vdd} 720u {vdd} 720.1u 0)
Rselb selb_src sel_b 1k

* core load: 0.1 mA, stepped to 5 mA and back with 10 us edges
Iload vcc load_set PWL(0 0 10u 0.1m 400u 0.1m 410u 5m 550u 5m 560u 0.1m)
xload vout load_set 0 bench_load
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p
Cboa bo_a 0 0.5p
Cbob bo_b 0 0.5p

xdut vcc 0 vout vref iref_pin en sel_a sel_b tap_a tap_b bo_a bo_b niprail

.tran 0.1u 1000u
.meas tran v_start avg v(vout) from=250u to=280u
.meas tran v_select avg v(vout) from=380u to=395u
.meas tran v_full avg v(vout) from=500u to=540u
.meas tran v_release avg v(vout) from=650u to=690u
.meas tran v_restart avg v(vout) from=900u to=990u
.meas tran tap_a_v avg v(tap_a) from=380u to=395u
.meas tran tap_b_v avg v(tap_b) from=380u to=395u
.meas tran tap_error_mv param='1000*max(abs(tap_a_v-v_select*19/27),abs(tap_b_v-v_select*20/27))'
.meas tran tap_off_a_v avg v(tap_a) from=250u to=280u
.meas tran tap_off_b_v avg v(tap_b) from=250u to=280u
.meas tran tap_off_mv param='1000*max(abs(tap_off_a_v),abs(tap_off_b_v))'
.meas tran iref_a avg i(viref) from=250u to=280u
.meas tran peak_v max v(vout) from=0 to=1000u
.meas tran error_mv param='1000*max(max(max(abs(v_start-1.8),abs(v_select-1.8)),max(abs(v_full-1.8),abs(v_release-1.8))),abs(v_restart-1.8))'
.meas tran iref_ua param='iref_a*1e6'
* brown-out flags while the taps are selected and deselected, as a
* fraction of VCC, and through the short disable
.meas tran bo_a_select max v(bo_a) from=290u to=398u
.meas tran bo_b_select max v(bo_b) from=290u to=398u
.meas tran bo_a_deselect max v(bo_a) from=690u to=748u
.meas tran bo_b_deselect max v(bo_b) from=690u to=748u
.meas tran select_flag param='max(max(bo_a_select,bo_b_select),max(bo_a_deselect,bo_b_deselect))/vdd'
.meas tran bo_a_disabled min v(bo_a) from=750.3u to=750.5u
.meas tran bo_b_disabled min v(bo_b) from=750.3u to=750.5u
.meas tran disabled_flag param='min(bo_a_disabled,bo_b_disabled)/vdd'
.end
