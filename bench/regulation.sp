* niprail regulation bench
.include ../spice/niprail.spice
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

xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b niprail

* The supervisor's hysteresis and the release clamp allow a DC solution with
* the regulator held off, and a swept .dc stepped into it at one mismatch
* sample. So each point is its own operating point, steered by these nodesets,
* and the figure enabled shows whether every point reached the enabled state.
.nodeset v(vout)=1.8 v(xdut.xcore.nbias)=0.9 v(xdut.xcore.nb)=0.9 v(xdut.xcore.clamp)=0

.control
set num_threads=1

* Let a failed operating point's transient fallback run 1 ms rather than its
* default 10 us, which can end before the hold-off nodes settle and leave a
* state that is no equilibrium.
optran 1 1 1 100n 1m 0

set outputs = ( )
set tails = ( )
set states = ( )

* supply 4.5 to 5.5 V, load 0.1 to 5 mA
foreach supply 4.5 4.75 5.0 5.25 5.5
  foreach load 0.1m 1m 2.5m 5m
    alter vcc dc=$supply
    alter iload dc=$load
    op
    let output = v(vout)
    let tail = v(xdut.xcore.tail)
    let state = (v(xdut.xcore.en_h) gt 0.5*v(vcc)) and (v(xdut.xcore.clamp) lt 0.5)
    * Keep each value in parentheses: compose reads 1.8 -0.001 as one difference.
    set outputs = ( $outputs ($&output) )
    set tails = ( $tails ($&tail) )
    set states = ( $states ($&state) )
    destroy all
  end
end

* worst over the grid
compose output_points values $outputs
compose tail_points values $tails
compose state_points values $states
let vout_min_v = vecmin(output_points)
let vout_max_v = vecmax(output_points)
let line_load_mv = 1000*(vout_max_v - vout_min_v)
let tail_v = vecmin(tail_points)
let enabled = vecmin(state_points)
print vout_min_v vout_max_v line_load_mv tail_v enabled
.endc
.end
