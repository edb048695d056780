* niprail output short bench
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

* core load: 1 mA from 10 us on
Iload vcc load_set PWL(0 0 10u 1m)
xload vout load_set 0 bench_load
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p

* 1 ohm short from VOUT to VSS, 300 to 400 us, 10 ns edges
* The short is a conductance of v(close) siemens, so its edges are smooth ramps.
Vclose close 0 PWL(0 0 300u 0 300.01u 1 400u 1 400.01u 0)
Vshort vout short 0
Bshort short 0 I = v(short) * v(close)

xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b niprail

.control
set num_threads=1
save v(vout) i(vshort)
tran 0.02u 500u 0 0.05u
set wr_singlescale
set wr_vecnames
wrdata short_curve.txt i(vshort) v(vout)
meas tran short_a avg i(vshort) from=380u to=400u
meas tran short_spike_a max i(vshort) from=300u to=301u
meas tran short_max_a max i(vshort) from=301u to=400u
meas tran short_min_a min i(vshort) from=380u to=400u
meas tran short_top_a max i(vshort) from=380u to=400u
meas tran release_peak_v max v(vout) from=400u to=500u
meas tran settled_v avg v(vout) from=480u to=500u

* last point outside 1.71 to 1.89 V after the release
let after = time ge 400u
let outside = (v(vout) lt 1.71) | (v(vout) gt 1.89)
let last_out = vecmax(time * after * outside)
let recovery_us = 1e6 * (last_out - 400u)

let short_ma = 1e3 * short_a
let short_spike_ma = 1e3 * short_spike_a
let short_peak_ma = 1e3 * short_max_a
let short_ripple_ma = 1e3 * (short_top_a - short_min_a)
print short_ma short_spike_ma short_peak_ma short_ripple_ma recovery_us release_peak_v settled_v
.endc
.end
