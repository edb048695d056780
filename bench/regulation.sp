* niprail regulation bench
.include ../spice/niprail.spice
.include ../spice/wire_loads.spice
.include sources.spice

* supply, reference and enables held at DC
Vcc vcc 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset iref_set 0 1u
xiref vcc iref iref_set bench_iref
Ven en_src 0 {vdd}
Ren en_src en 1k
Rsela sel_a 0 1k
Rselb sel_b 0 1k

* core load through its mirror
Iload vcc load_set 0.1m
xload vout load_set 0 bench_load
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p

xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b niprail

* The supervisor's hysteresis and the release clamp allow a DC solution with the
* regulator held off, so the first point is steered to the enabled one and the
* figure enabled shows whether every point reached it.
.nodeset v(vout)=1.8 v(xdut.xcore.nbias)=0.9 v(xdut.xcore.nb)=0.9 v(xdut.xcore.xpass.clamp)=0

* supply 4.5 to 5.5 V inside, load 0.1 to 5 mA outside
.dc Vcc 4.5 5.5 0.25 Iload 0.1m 5m 0.1m
.meas dc vout_min_v min v(vout)
.meas dc vout_max_v max v(vout)
.meas dc line_load_mv param='1000*(vout_max_v-vout_min_v)'
.meas dc tail_v min v(xdut.xcore.xamp.tail)
.meas dc en_h_min_v min par('v(xdut.xcore.en_h)-v(vcc)')
.meas dc clamp_max_v max v(xdut.xcore.xpass.clamp)
.meas dc enabled param='(en_h_min_v > -0.5 && clamp_max_v < 0.5) ? 1 : 0'
.end
