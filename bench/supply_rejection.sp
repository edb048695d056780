* niprail supply-rejection bench
.include ../spice/niprail.spice
.include sources.spice

* supply with its AC stimulus, reference and enables
Vcc vcc 0 dc {vdd} ac 1
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset iref_set 0 1u
xiref vcc iref iref_set bench_iref
Ren vcc en 1k
Rsela sel_a 0 1k
Rselb sel_b 0 1k

* core load at 5 mA
Iload vcc load_set 5m
xload vout load_set 0 bench_load
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p

xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b niprail

* steer the operating point to the enabled state, which enabled checks
.nodeset v(vout)=1.8 v(xdut.xcore.nbias)=0.9 v(xdut.xcore.nb)=0.9 v(xdut.xcore.clamp)=0

* Use stronger pivoting: with the default, the AC solution at ss and -55 C
* with no load moved from point to point and gave a false notch.
.option pivrel=0.1

.control
op
let enabled = (v(xdut.xcore.en_h) gt 0.5*v(vcc)) and (v(xdut.xcore.clamp) lt 0.5)
print enabled
ac dec 20 100 10meg
let rejection_db = -db(v(vout)/v(vcc))
set wr_singlescale
set wr_vecnames
wrdata rejection_curve.txt rejection_db
meas ac psr_1k_db find rejection_db at=1k
meas ac psr_100k_db find rejection_db at=100k
.endc
.end
