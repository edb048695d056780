* niprail loop-break bench
.include ../spice/niprail.spice
.include sources.spice

.param iload=5m cload=200p

* supply, reference and enables held at DC
Vcc vcc 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset iref_set 0 1u
xiref vcc iref iref_set bench_iref
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsel sel_src 0 {vdd}
Rsela sel_src sel_a 1k
Rselb sel_src sel_b 1k

* core load, both taps loaded and selected
Iload vcc load_set {iload}
xload vout load_set 0 bench_load
Cload vout 0 {cload}
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p

* loop broken at the amplifier's feedback gate, closed at DC
xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b fb fbg niprail_open
Lbreak fb fbg 1e6
Cinject fbg inject 1
Vinject inject 0 dc 0 ac 1

* steer the operating point to the enabled state, which enabled checks
.nodeset v(vout)=1.8 v(xdut.nbias)=0.9 v(xdut.nb)=0.9 v(xdut.clamp)=0

* Use stronger pivoting: with the default, the AC solution at ss and -55 C
* with no load moved from point to point and gave a false notch.
.option pivrel=0.1

.control
op
let enabled = (v(xdut.en_h) gt 0.5*v(vcc)) and (v(xdut.clamp) lt 0.5)
print enabled
ac dec 50 10 1g
let loop_gain = -v(fb)/v(fbg)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
set wr_singlescale
set wr_vecnames
wrdata loop_curve.txt loop_db loop_deg
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
meas ac cross_db find loop_db when loop_deg=-180 fall=1
meas ac dc_gain_db find loop_db at=10
* fold the phase at crossover into (-360, 0] before taking the margin
let folded_deg = unity_deg - 360*floor(unity_deg/360)
let folded_deg = folded_deg - 360*(folded_deg gt 0)
let phase_margin_deg = folded_deg + 180
let gain_margin_db = -cross_db
print phase_margin_deg gain_margin_db
.endc
.end
