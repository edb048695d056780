* niprail model check

.model niprail_model niprail
.model niprail_break niprail loopbreak=1

* reference voltage and currents
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iref1 0 iref1 1u
Iref2 0 iref2 1u
Iref3 0 iref3 1u
Iref4 0 iref4 1u
Iref5 0 iref5 1u

* Loads fold back below about 0.2 V, because an ideal sink drives the output
* negative while the regulator is off and stalls the first Newton steps.
* Each sink draws the current that its source sets into a 1 ohm resistor.

* closed loop at DC, load swept by the control block
Vcc vcc 0 5.0
Iload 0 load_set 0
Rload_set load_set 0 1
Bload vout 0 i = v(load_set) * tanh(v(vout) / 0.1)
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p
N1 vcc 0 vout vref iref1 vcc vcc vcc tap_a tap_b bo_a bo_b niprail_model

* Loop broken between TAP_A and TAP_B at 0.1 mA and 5 mA. L and C are kept
* moderate, because with the loop bench's 1 MH and 1 F the AC solution turned
* to noise above about 20 kHz.
Vcc_break vcc_break 0 5.0
Iload_low 0 load_low 0.1m
Rload_low load_low 0 1
Bload_low vout_low 0 i = v(load_low) * tanh(v(vout_low) / 0.1)
Cload_low vout_low 0 200p
N2 vcc_break 0 vout_low vref iref2 vcc_break vcc_break vcc_break tap_a_low tap_b_low bo_a_low bo_b_low niprail_break
Lbreak_low tap_a_low tap_b_low 1k
Cinject_low tap_b_low inject 1u
Iload_high 0 load_high 5m
Rload_high load_high 0 1
Bload_high vout_high 0 i = v(load_high) * tanh(v(vout_high) / 0.1)
Cload_high vout_high 0 200p
N3 vcc_break 0 vout_high vref iref3 vcc_break vcc_break vcc_break tap_a_high tap_b_high bo_a_high bo_b_high niprail_break
Lbreak_high tap_a_high tap_b_high 1k
Cinject_high tap_b_high inject 1u
Vinject inject 0 dc 0 ac 1

* start-up with EN tied to the ramp
Vcc_ramp vcc_ramp 0 PWL(0 0 100u 5.0)
Iload_start_low 0 load_start_low 0.1m
Rload_start_low load_start_low 0 1
Bload_start_low vout_start_low 0 i = v(load_start_low) * tanh(v(vout_start_low) / 0.1)
Cload_start_low vout_start_low 0 200p
N4 vcc_ramp 0 vout_start_low vref iref4 vcc_ramp 0 0 tap_a_start_low tap_b_start_low bo_a_start_low bo_b_start_low niprail_model
Iload_start_high 0 load_start_high 5m
Rload_start_high load_start_high 0 1
Bload_start_high vout_start_high 0 i = v(load_start_high) * tanh(v(vout_start_high) / 0.1)
Cload_start_high vout_start_high 0 200p
N5 vcc_ramp 0 vout_start_high vref iref5 vcc_ramp 0 0 tap_a_start_high tap_b_start_high bo_a_start_high bo_b_start_high niprail_model

.control
pre_osdi ../build/model/niprail.osdi
set num_threads=1
echo "check: regulation at 5.0 V, load 0 to 5 mA"
dc iload 0 5m 0.1m
meas dc vout_5ma find v(vout) at=5m
meas dc vout_0ma1 find v(vout) at=0.1m
meas dc supply_0ma find i(vcc) at=0
meas dc iref_v find v(iref1) at=0
let supply_ua = -1e6 * supply_0ma
let quiescent_ua = supply_ua + 1
print vout_5ma vout_0ma1 supply_ua quiescent_ua iref_v

echo "check: convergence at 4.5 and 5.5 V, load 0 to 5 mA"
foreach supply 4.5 5.5
  alter vcc dc=$supply

  * sweep both ways, so that each end is also solved from scratch
  dc iload 0 5m 0.1m
  let points_up = length(v(vout))
  let vout_min_up = minimum(v(vout))
  let vout_max_up = maximum(v(vout))
  echo "supply = $supply, load 0 up to 5 mA"
  print points_up vout_min_up vout_max_up
  dc iload 5m 0 -0.1m
  let points_down = length(v(vout))
  let vout_min_down = minimum(v(vout))
  let vout_max_down = maximum(v(vout))
  echo "supply = $supply, load 5 mA down to 0"
  print points_down vout_min_down vout_max_down
end
alter vcc dc=5.0

echo "check: loop gain with the loop broken at the taps"
ac dec 50 10 1g
let gain_low = -v(tap_a_low) / v(tap_b_low)
let gain_high = -v(tap_a_high) / v(tap_b_high)
let db_low = db(gain_low)
let db_high = db(gain_high)
let deg_low = 180 / pi * cph(gain_low)
let deg_high = 180 / pi * cph(gain_high)
meas ac unity_low when db_low=0 fall=1
meas ac unity_high when db_high=0 fall=1
meas ac cross_deg_low find deg_low when db_low=0 fall=1
meas ac cross_deg_high find deg_high when db_high=0 fall=1
meas ac dc_gain_low find db_low at=10
meas ac dc_gain_high find db_high at=10

* fold the phase at crossover into (-360, 0]
let folded_low = cross_deg_low - 360 * floor(cross_deg_low / 360)
let folded_low = folded_low - 360 * (folded_low gt 0)
let folded_high = cross_deg_high - 360 * floor(cross_deg_high / 360)
let folded_high = folded_high - 360 * (folded_high gt 0)
let phase_margin_0ma1 = folded_low + 180
let phase_margin_5ma = folded_high + 180
let unity_khz_0ma1 = unity_low / 1e3
let unity_khz_5ma = unity_high / 1e3
print phase_margin_0ma1 phase_margin_5ma unity_khz_0ma1 unity_khz_5ma dc_gain_low dc_gain_high

echo "check: start-up with VCC ramped 0 to 5 V in 100 us"
tran 0.1u 400u
meas tran final_low avg v(vout_start_low) from=380u to=400u
meas tran final_high avg v(vout_start_high) from=380u to=400u
let level_low = 0.95 * final_low
let level_high = 0.95 * final_high
meas tran reach_low when v(vout_start_low)=$&level_low cross=last
meas tran reach_high when v(vout_start_high)=$&level_high cross=last
meas tran peak_low max v(vout_start_low)
meas tran peak_high max v(vout_start_high)
let startup_us_0ma1 = 1e6 * reach_low
let startup_us_5ma = 1e6 * reach_high
print startup_us_0ma1 startup_us_5ma peak_low peak_high
.endc
.end
