niprail_control input thresholds
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/niprail_control.spice
.param vdd=5.0
.csparam vdd={vdd}

* supply, OK held high, taps at their regulated levels
Vcc vcc 0 {vdd}
Vok ok 0 {vdd}
Vtapa tapa 0 1.27
Vtapb tapb 0 1.33
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p

* EN swept with both selects high; selects swept with EN high
Ven en 0 {vdd}
Vsel sel 0 {vdd}
X1 vcc 0 en ok sel sel tapa tapb tap_a tap_b en_ref en_h en_b niprail_control

.control
set num_threads=1
let vhalf = vdd/2

* EN threshold: where EN_H crosses mid-supply
echo "running EN sweep"
dc Ven 0 $&vdd 1m
meas dc en_threshold_v when v(en_h)=$&vhalf cross=1
meas dc en_b_threshold_v when v(en_b)=$&vhalf cross=1

* select threshold: where TAP_A leaves VSS and reaches half of TAPA
echo "running select sweep"
alter Ven dc = $&vdd
dc Vsel 0 $&vdd 1m
meas dc sel_threshold_v when v(tap_a)=0.635 cross=1
print en_threshold_v en_b_threshold_v sel_threshold_v
.endc
.end
