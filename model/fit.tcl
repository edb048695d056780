# Model fit and agreement
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid spice.tcl]
source [file join $root model fitlib.tcl]

# Take the run count from FIT_JOBS, because signoff -j already runs corners side by side
set jobs [expr {[info exists ::env(FIT_JOBS)] ? $::env(FIT_JOBS) : 2}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "fit: FIT_JOBS is '$jobs', not a positive count"
    exit 2
}
set spice::jobs $jobs

# Read the corner that signoff sets
foreach name {CORNER VDD TEMP DIR HEADER NETLIST} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        puts stderr "fit: SIGNOFF_$name is not set"
        exit 2
    }
}
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set temperature $::env(SIGNOFF_TEMP)
set dir $::env(SIGNOFF_DIR)
set osdi [file join $root build model niprail.osdi]
set reference 1e-6
spice::folder $dir
set ut [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]

# Start a deck with the corner's models, the netlists and the bench sources
proc prologue {title} {
    join [list "* $title" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $::root bench sources.spice]"] \n
}

# Run decks and return the figures that each printed as name = number
proc run {decks} {
    dict for {name text} $decks {
        spice::deck $::dir $name $text
    }
    spice::run $::dir [dict keys $decks]
    set figures {}
    foreach name [dict keys $decks] {
        set figures [dict merge $figures [printed [file join $::dir $name.log]]]
    }
    return $figures
}

# Read the cells under test, whose ports the leaf decks wire by name
set cells [spice_cells $::env(SIGNOFF_NETLIST)]
foreach cell {niprail_open niprail_units niprail_brownout} {
    if {![dict exists $cells $cell]} {
        puts stderr "fit: $::env(SIGNOFF_NETLIST) defines no $cell"
        exit 2
    }
}
set ports [dict get $cells niprail_open ports]
if {$ports ne {vcc vss vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b fb fbg}} {
    puts stderr "fit: niprail_open has the ports '[string toupper $ports]', not those that the decks wire"
    exit 2
}

# Return an instance of a leaf with its ports wired by name, so that a port
# of the same name on the bias units and the comparators joins them without a
# change to the decks
proc leaf {cell instance {nets {}}} {
    wired $::cells $cell $instance [dict merge {vss 0} $nets]
}

puts "fit: leaf simulations at $corner"
set decks {}

# Bias: IREF diode, then the tail, bleed and detector units at the reference current
dict set decks bias "[prologue {bias units}]
Vcc vcc 0 {vdd}
Iref 0 iref $reference
xbias iref nbias nb vcc vcc 0 0 niprail_bias
[leaf niprail_units units]
Vtail tail 0 0.3
Vvout vout 0 1.8
Vdetect detect 0 {vdd/2}
.control
set num_threads=1
dc Iref 0.1u 4u 0.1u
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(iref)
op
let ntail = -i(vtail)/$reference
let nbleed = -i(vvout)/$reference
let ndetect = -i(vdetect)/$reference
print ntail nbleed ndetect
.endc
.end"

# Bias detector: the supervisor's pull-up against DETECT held at mid-supply
dict set decks detector "[prologue {bias detector}]
Vcc vcc 0 {vdd}
Iref 0 iref $reference
xbias iref nbias nb vcc vcc 0 0 niprail_bias
[leaf niprail_units units {detect detect_units}]
Vtail tail 0 0.3
Vvout vout 0 1.8
Vunits detect_units 0 {vdd/2}
Vref vref 0 1.2
xsup vcc 0 vref nbias vcc ok detect niprail_supervisor
Vdetect detect 0 {vdd/2}
.control
set num_threads=1
op
let ipull = i(vdetect)
print ipull
.endc
.end"

# Pass device: current against VSG at two drain voltages, and gate capacitance
# Disabled: the gate pull-up from VSG = 1.1 V, and the discharge of VOUT from 1.8 V
dict set decks pass "[prologue {pass device}]
Vcc vcc 0 {vdd}
Vsg vcc gate dc 1.0 ac 1
Vdrain vcc vout 2.7
Vdrain_low vcc vout_low 1.2
xpass vcc 0 gate vout 0 vcc 0 clamp niprail_pass
xpass_low vcc 0 gate vout_low 0 vcc 0 clamp_low niprail_pass
Vpull vcc gate_pull 1.1
xpull vcc 0 gate_pull vcc 0 0 vcc clamp_pull niprail_pass
Vdischarge vout_discharge 0 1.8
xdischarge vcc 0 vcc vout_discharge 0 0 vcc clamp_discharge niprail_pass
.control
set num_threads=1
dc Vsg 0.3 2.0 0.005
set wr_singlescale
set wr_vecnames
wrdata pass.dat i(vdrain) i(vdrain_low)
alter Vsg dc=1.1
ac lin 1 1k 1k
let cgate = imag(i(vsg))/(2*pi*1k)/2
print cgate
op
let rpull = 1.1/abs(i(vpull))
let rdis = 1.8/abs(i(vdischarge))
print rpull rdis
.endc
.end"

# Divider ratio, resistance and delay at the tap, with the comparators'
# inputs on the taps; Miller capacitance
dict set decks passives "[prologue passives]
Vvout vout 0 dc 1.8 ac 1
xdiv vout fb tapa tapb 0 en niprail_divider
Ven en 0 {vdd}
Iref 0 iref $reference
xbias iref nbias nb en en 0 0 niprail_bias
[leaf niprail_units units {vout bleed}]
Vbleed bleed 0 1.8
Vtail tail 0 0.3
Vdetect detect 0 {vdd/2}
Vref vref 0 1.2
[leaf niprail_brownout comparators {vcc en en_h en}]
Vtop top 0 dc 0 ac 1
xmiller top 0 niprail_miller
.control
set num_threads=1
op
let kfb = v(fb)/1.8
let kta = v(tapa)/1.8
let ktb = v(tapb)/1.8
let rdiv = -1.8/i(vvout)
print kfb kta ktb rdiv
ac lin 1 1meg 1meg
let tfb = -imag(v(fb))/real(v(fb))/(2*pi*1meg)
print tfb
ac lin 1 1k 1k
let cc = -imag(i(vtop))/(2*pi*1k)
print cc
.endc
.end"

# Supervisor: rising threshold and supply current with the bias present
dict set decks supervisor "[prologue supervisor]
Vcc vcc 0 PWL(0 0 100u 2.5 4.1m $vdd)
Iref 0 iref 1u
xbias iref nbias nb vcc vcc 0 0 niprail_bias
[leaf niprail_units units]
Vtail tail 0 0.3
Vvout vout 0 1.8
xsup vcc 0 vref nbias vcc ok detect niprail_supervisor
Vref vref 0 1.2
.control
set num_threads=1
* A slow ramp, since a DC sweep can start on the supervisor's held side.
tran 2u 4.1m
* The 0.1 V offset and the delay keep the crossing off the start of the ramp.
let okhalf = v(ok) - 0.5*v(vcc) - 0.1
meas tran vcc_on find v(vcc) when okhalf=0 rise=1 td=150u
meas tran isup avg i(vcc) from=4m to=4.1m
let isup = -isup
print vcc_on isup
.endc
.end"

# Feed-forward: the sink at GATE with GATE at VCC, where the sourcing side is
# cut off, then the admittance into GATE with GATE riding 1 V below VCC
dict set decks slope "[prologue {supply-slope feed-forward}]
Vcc vcc 0 {vdd}
Iref 0 iref $reference
xbias iref nbias nb vcc vcc 0 0 niprail_bias
[leaf niprail_units units]
Vtail tail 0 0.3
Vvout vout 0 1.8
Vdetect detect 0 {vdd/2}
Vslope vcc_slope vcc dc 0 ac 1
Vgate vcc_slope gate 0
Vboost_tail boost_tail 0 0.3
xboost vcc_slope 0 gate boost_tail nb niprail_boost
.control
set num_threads=1
op
let iff = i(vgate)
print iff
alter Vgate dc=1.0
ac dec 50 1k 10meg
let source_re = -real(i(vgate))
let source_im = -imag(i(vgate))
meas ac g0 find source_re at=1k
meas ac c10 find source_im at=10k
meas ac f90 when source_im=0 fall=1
meas ac re90 find source_re when source_im=0 fall=1
let cff = c10/(2*pi*10k)
print cff g0 f90 re90
.endc
.end"

# Load-adaptive tail: GATE swept with the boost's TAIL on the amplifier's,
# so that its mirror sees the tail voltage that the pair sets
dict set decks boost "[prologue {load-adaptive tail}]
Vcc vcc 0 {vdd}
Iref 0 iref $reference
xbias iref nbias nb vcc vcc 0 0 niprail_bias
[leaf niprail_units units]
Vvout vout 0 1.8
Vdetect detect 0 {vdd/2}
Vref ref 0 1.2
Vamp vcc vcc_amp 0
Vout vcc out 1.2
xamp vcc_amp 0 ref ref out tail niprail_amp
Vleaf vcc vcc_leaf 0
Vgate vcc_leaf gate 0
xboost vcc_leaf 0 gate tail nb niprail_boost
.control
set num_threads=1
dc Vgate 0 2.0 0.005
let itail = i(vamp) + i(vout)
let isupply = i(vleaf)
let igate = i(vgate)
set wr_singlescale
set wr_vecnames
wrdata boost.dat itail isupply igate
.endc
.end"

# Tap switches: on-resistance with both taps selected, 10 uA drawn from each
dict set decks taps "[prologue {tap switches}]
Vcc vcc 0 {vdd}
Vtapa tapa 0 1.2667
Vtapb tapb 0 1.3333
Itapa tap_a 0 10u
Itapb tap_b 0 10u
xctl vcc 0 vcc vcc vcc vcc tapa tapb tap_a tap_b en_ref en_h en_b niprail_control
.control
set num_threads=1
op
let ron_tap = (v(tapa) - v(tap_a) + v(tapb) - v(tap_b))/2/10u
print ron_tap
.endc
.end"

# Bias for the brown-out decks: the unit row on the bias leaf, and VREF
# through 10 kohm
set brownout_bias "Iref 0 iref $reference
xbias iref nbias nb vcc vcc 0 0 niprail_bias
[leaf niprail_units units]
Vtail tail 0 0.3
Vvout vout 0 1.8
Vdetect detect 0 {vdd/2}
Vref vref_src 0 1.2
Rref vref_src vref 10k"

# Brown-out comparators: both taps ramped slowly down through VREF and back
dict set decks brownout "[prologue {brown-out thresholds}]
Vcc vcc 0 {vdd}
Vleaf vcc vcc_leaf 0
$brownout_bias
Vtap tap 0 PWL(0 1.24 20u 1.24 620u 1.18 1220u 1.24)
[leaf niprail_brownout comparators {vcc vcc_leaf tapa tap tapb tap en_h vcc}]
.control
set num_threads=1
save v(tap) v(bo_a) v(bo_b) i(vleaf)
tran 0.2u 1220u 0 1u
meas tran bo_fall_a find v(tap) when v(bo_a)=[expr {$vdd / 2.0}] rise=1 td=10u
meas tran bo_fall_b find v(tap) when v(bo_b)=[expr {$vdd / 2.0}] rise=1 td=10u
meas tran bo_rise_a find v(tap) when v(bo_a)=[expr {$vdd / 2.0}] fall=1 td=620u
meas tran bo_rise_b find v(tap) when v(bo_b)=[expr {$vdd / 2.0}] fall=1 td=620u
meas tran good avg i(vleaf) from=10u to=20u
meas tran low avg i(vleaf) from=600u to=640u
let bo_icc_good = good
let bo_icc_low = low
print bo_fall_a bo_fall_b bo_rise_a bo_rise_b bo_icc_good bo_icc_low
.endc
.end"

# Comparator delays: both taps stepped 35 mV below VREF, then back above the
# rising threshold, with 10 ns edges
dict set decks brownout_step "[prologue {brown-out delays}]
Vcc vcc 0 {vdd}
$brownout_bias
Vtap tap 0 PWL(0 1.24 20u 1.24 20.01u 1.165 40u 1.165 40.01u 1.24)
[leaf niprail_brownout comparators {tapa tap tapb tap en_h vcc}]
.control
set num_threads=1
save v(bo_a) v(bo_b)
tran 10n 60u 0 20n
meas tran set_a when v(bo_a)=[expr {$vdd / 2.0}] rise=1 td=10u
meas tran set_b when v(bo_b)=[expr {$vdd / 2.0}] rise=1 td=10u
meas tran clear_a when v(bo_a)=[expr {$vdd / 2.0}] fall=1 td=30u
meas tran clear_b when v(bo_b)=[expr {$vdd / 2.0}] fall=1 td=30u
let bo_set_a = set_a - 20.005u
let bo_set_b = set_b - 20.005u
let bo_clear_a = clear_a - 40.005u
let bo_clear_b = clear_b - 40.005u
print bo_set_a bo_set_b bo_clear_a bo_clear_b
.endc
.end"

set figures [run $decks]

# Find the VSG of the pass device at no load (divider and bleed) and at 5 mA more
set table [columns [file join $dir pass.dat]]
set vsg [dict get $table 0]
set high [lmap i [dict get $table 1] {expr {-$i}}]
set low [lmap i [dict get $table 2] {expr {-$i}}]
set idle [expr {1.8 / [figure $figures rdiv] + [figure $figures nbleed] * $reference}]
set vsg_idle [crossing $vsg $high $idle]
set vsg_full [crossing $vsg $high [expr {5e-3 + $idle}]]

# Tail boost, leaf supply and GATE current on the pass sweep's VSG points
set table [columns [file join $dir boost.dat]]
set sweep [dict get $table 0]
if {abs([lindex $sweep 0]) > 1e-9} {
    error "the boost sweep does not start with the replica off at VSG = 0"
}
set base [lindex [dict get $table 1] 0]
set first [lsearch -real $sweep [lindex $vsg 0]]
if {$first < 0 || [llength $sweep] - $first != [llength $vsg]} {
    error "the boost and pass sweeps do not share their VSG points"
}
foreach a [lrange $sweep $first end] b $vsg {
    if {abs($a - $b) > 1e-6} {
        error "the boost and pass sweeps do not share their VSG points"
    }
}
set tails [lrange [dict get $table 1] $first end]
lassign [boost_law $tails $high $base 20e-6 8e-3] kboost kboost_slope
set supplies [dict get $table 2]
set gates [dict get $table 3]
foreach name {idle full} {
    set at [set vsg_$name]
    set boost_$name [expr {[value_at $sweep [dict get $table 1] $at] - $base}]
    set supply_$name [value_at $sweep $supplies $at]
    set gate_$name [value_at $sweep $gates $at]
}
# Current limit: the boost leaf's pull-up into GATE against the pass current
# at VSD = 2.7 V, fitted where it is 0.1 to 1 mA, clear of its knee and of the
# mirror's saturation
set pulls [lmap gate [lrange $gates $first end] {expr {-$gate}}]
lassign [limit_law $high $pulls 1e-4 1e-3] klimit ilimit
set nlimit [expr {$ilimit / $reference}]
set vsd_limit 2.7
puts "fit: current limit from [format %.4g $ilimit] A of pass current at VSD 2.7 V, pulling GATE up by [format %.4g $klimit] times the excess"

puts "fit: tail boost [format %.3g $boost_idle] A at no load (VSG [format %.3f $vsg_idle] V), [format %.3g $boost_full] A at 5 mA (VSG [format %.3f $vsg_full] V)"

# Amplifier: transfer at a held output, output resistance and capacitance at balance.
# Bias it with the tail current measured above, which the model's ntail also carries.
set itail [tail_current $figures $reference]
puts "fit: tail current [format %.4g $itail] A from the bias units"
set decks {}
foreach {name current} [list amp $itail amp_boost [expr {$itail + $boost_full}]] {
    dict set decks $name "[prologue amplifier]
Vcc vcc 0 {vdd}
Vref ref 0 1.2
Vfb fb ref 0
Itail tail 0 $current
Vout out 0 dc {vdd-1.2} ac 1
xamp vcc 0 fb ref out tail niprail_amp
.control
set num_threads=1
dc Vfb -0.2 0.2 0.001
set wr_singlescale
set wr_vecnames
wrdata ${name}_transfer.dat i(vout)
dc Vout [expr {$vdd - 2.2}] [expr {$vdd - 0.4}] 0.01
wrdata ${name}_output.dat i(vout)
ac lin 1 100k 100k
let ${name}_capacitance = -imag(i(vout))/(2*pi*100k)
print ${name}_capacitance
.endc
.end"
}
set figures [dict merge $figures [run $decks]]

# Fit the IREF diode from 0.2 to 4 uA
set table [columns [file join $dir bias.dat]]
lassign [within [dict get $table 1] [dict get $table 0] 0.2e-6 4e-6] voltages currents
lassign [fit_ekv $voltages $currents {0.3 1.0} {1.0 2.5}] is_ref vt_ref n_ref

# Fit the pass device at VSD = 2.7 V over the regulator's range of 1 uA to 20 mA, and its
# output slope at 5 mA. Below 1 uA the hot corners' leakage bends the curve, and
# at the lowest VSG the release clamp sinks current the other way.
lassign [within $vsg $high 1e-6 2e-2] voltages currents
lassign [fit_ekv $voltages $currents {0.3 1.0} {1.6 3.0}] is_pass vt_pass n_pass
set at -1
foreach v $vsg i $high {
    if {$i >= 5e-3} {
        set at [lsearch -exact $vsg $v]
        break
    }
}
if {$at < 0} {
    error "the pass device never reaches 5 mA at VSD = 2.7 V"
}
set ratio [expr {[lindex $high $at] / [lindex $low $at]}]
set lambda_pass [expr {max(0.0, ($ratio - 1.0) / (2.7 - 1.2 * $ratio))}]
set is_pass [expr {$is_pass / (1.0 + 2.7 * $lambda_pass)}]

# Amplifier: transconductance and offset at the balance point, output
# resistance and the output voltage of zero current, at both tails
foreach name {amp amp_boost} {
    set table [columns [file join $dir ${name}_transfer.dat]]
    set zero ""
    unset -nocomplain previous
    foreach vd [dict get $table 0] i [dict get $table 1] {
        if {$zero eq "" && $i > 0} {
            set zero [list $vd $i]
        }
        if {$zero eq ""} {
            set previous [list $vd $i]
        }
    }
    if {$zero eq "" || ![info exists previous]} {
        error "the amplifier's output current never changes sign in $name"
    }
    lassign $previous v1 i1
    lassign $zero v2 i2
    set gm($name) [expr {($i2 - $i1) / ($v2 - $v1)}]
    set offset($name) [expr {-($v1 - $i1 / $gm($name))}]
    set table [columns [file join $dir ${name}_output.dat]]
    lassign [output_law [dict get $table 0] [dict get $table 1]] resistance($name) rest
    set balance($name) [expr {$vdd - $rest}]
}
set vos $offset(amp)
set ro $resistance(amp)
set vsg_load $balance(amp)
set itail_boost [expr {$itail + $boost_full}]
lassign [pair_knee [amp_gain $gm(amp) $itail] $itail [amp_gain $gm(amp_boost) $itail_boost] $itail_boost] gmi ispec_pair

# Give the boost its own share of output conductance and balance voltage
set added [expr {1.0 / $resistance(amp_boost) - 1.0 / $ro}]
if {$added <= 0} {
    error "the output conductance does not grow with the tail boost"
}
set vearly_boost [expr {$boost_full / $added}]
set vsg_boost [expr {($balance(amp_boost) / $resistance(amp_boost) - $vsg_load / $ro) / $added}]

# Feed-forward: poles, rest and offset currents per unit of IREF
lassign [slope_poles [figure $figures cff] [figure $figures g0] [figure $figures f90] [figure $figures re90]] tff tff_lag
set iff [figure $figures iff]
if {$iff <= 0} {
    error "the feed-forward's sinking side carries no rest current"
}
set nff [expr {$iff / $reference}]
set kreplica [expr {($supply_full - $supply_idle) / ($boost_full - $boost_idle)}]
set nff_supply [expr {($supply_idle - $kreplica * $boost_idle - $iff) / $reference}]
set nff_vsg [expr {($gate_full - $gate_idle) / ($vsg_full - $vsg_idle) / $reference}]
set nff_vcc [expr {-[figure $figures g0] / $reference}]
set nff_offset [expr {$gate_idle / $reference - $nff_vsg * $vsg_idle - $nff_vcc * $vdd}]
puts "fit: feed-forward [format %.4g [expr {1e12 * [figure $figures cff]}]] pF, [format %.4f [expr {[figure $figures cff] / [figure $figures cc]}]] times the Miller capacitance"

# Divider: the capacitance at FB that gives the leaf's delay
set kfb [figure $figures kfb]
set tfb [figure $figures tfb]
if {$kfb <= 0 || $kfb >= 1 || $tfb <= 0} {
    error "the divider's tap ratio $kfb or delay $tfb s is out of range"
}
set rfb [expr {[figure $figures rdiv] * $kfb * (1 - $kfb)}]
set cfb [expr {$tfb / $rfb}]

# Read the capacitors of the netlist under test and of the schematic, whose
# leaves the fits above already cover, on the nets that set the loop's poles
set schematic [dict merge $cells [spice_cells [file join $root spice niprail.spice]]]
set outputs {vout vout_pass}
set supplies {vcc vcc_pass}
set labels {
    gate "on GATE" fb "on FB" fbg "on FBG" vout "on VOUT" tail "on TAIL"
    gate_output "from GATE to VOUT" gate_supply "from GATE to VCC" divider "at FB for the divider's delay"
}
foreach {name source} [list netlist $cells schematic $schematic] {
    set flat [spice_flat $source niprail_open]
    foreach net {gate fb fbg vout tail} {
        dict set reading($name) $net [net_capacitance $flat $net]
    }
    dict set reading($name) gate_output [net_capacitance $flat gate $outputs]
    dict set reading($name) gate_supply [net_capacitance $flat gate $supplies]
    set positions [chain $flat sky130_fd_pr__res_high_po_1p41 vout]
    dict set reading($name) divider [tap_capacitance $flat $positions fb $outputs]
}

# Add the wiring, the netlist's capacitance less the schematic's, at the model's nodes
dict for {key value} $reading(netlist) {
    set wiring($key) [expr {$value - [dict get $reading(schematic) $key]}]
    puts "fit: wiring [dict get $labels $key], [format %.1f [expr {1e15 * $wiring($key)}]] fF"
}
set cc [expr {[figure $figures cc] + $wiring(gate_output)}]
set cgate [expr {abs([figure $figures cgate]) + $wiring(gate_supply)}]
set cgate_amp [expr {[figure $figures amp_capacitance] + $wiring(gate) - $wiring(gate_output) - $wiring(gate_supply)}]
set cfb [expr {$cfb + $wiring(divider)}]
foreach name {cc cgate cgate_amp cfb} {
    if {[set $name] < 0} {
        error "the model's $name comes out negative, [set $name] F"
    }
}
puts "fit: divider delay [format %.3g $tfb] s on the leaves, [format %.3g [expr {$rfb * $cfb}]] s with the wiring"

# Find the IREF at which the detector units outrun the supervisor's pull-up
set ipull [figure $figures ipull]
if {$ipull <= 0} {
    error "the supervisor's pull-up sources no current into DETECT"
}
set iref_on [expr {$ipull / [figure $figures ndetect]}]

# Brown-out comparators: trips against VREF at the taps, delays and current
set comparators [comparator_fit $figures 1.2 $reference]
foreach channel {a b} ratio {kta ktb} {
    set fall [expr {(1.2 + [dict get $comparators vos_bo_$channel]) / [figure $figures $ratio]}]
    set hysteresis [expr {[dict get $comparators hys_bo_$channel] / [figure $figures $ratio]}]
    puts "fit: brown-out [string toupper $channel] falls at VOUT [format %.4f $fall] V with [format %.1f [expr {1e3 * $hysteresis}]] mV of hysteresis"
}
puts "fit: brown-out delays [format %.3g [expr {[dict get $comparators tbo_set] * log(2)}]] s to set, [format %.3g [expr {[dict get $comparators tbo_clear] * log(2)}]] s to clear"

# Collect the corner's parameters
set parameters [dict create \
    rdiv [figure $figures rdiv] kfb $kfb cfb $cfb kta [figure $figures kta] ktb [figure $figures ktb] \
    is_ref $is_ref vt_ref $vt_ref n_ref $n_ref ntail [figure $figures ntail] nbleed [figure $figures nbleed] \
    gmi $gmi ispec_pair $ispec_pair vos $vos ro $ro vsg_load $vsg_load cgate_amp $cgate_amp \
    vearly_boost $vearly_boost vsg_boost $vsg_boost \
    is_pass $is_pass vt_pass $vt_pass n_pass $n_pass lambda_pass $lambda_pass \
    cc $cc cgate $cgate \
    vcc_on [figure $figures vcc_on] isup [figure $figures isup] iref_on $iref_on \
    rpull [figure $figures rpull] rdis [figure $figures rdis] \
    cff [figure $figures cff] tff $tff tff_lag $tff_lag nff $nff nff_supply $nff_supply \
    nff_offset $nff_offset nff_vsg $nff_vsg nff_vcc $nff_vcc \
    kboost $kboost kboost_slope $kboost_slope kreplica $kreplica ron_tap [figure $figures ron_tap] \
    klimit $klimit nlimit $nlimit vsd_limit $vsd_limit]
set parameters [dict merge $parameters $comparators]

# Parameters left at the model's defaults, with the reason for each
set unfitted {
    rclamp     "a guard that holds GATE within the rails; it conducts only within a few tenths of a volt of a rail, where the amplifier has left its linear range, so any value far below ro serves"
    en_width   "EN and SEL switch rail to rail in every bench, so the 0.1 V width about VCC/2 only smooths the step"
    vcc_width  "smooths the supervisor's VCC threshold; 50 mV is well inside the supervisor's hysteresis"
    iref_width "smooths the bias detector's threshold; 2 nA is a fifth of the lowest iref_on of the four corners, so the model stays off with IREF absent"
    vsup_on    "where the supervisor's current appears on a rising VCC, below vcc_on; that current is under 1 % of the quiescent current and moves no compared figure"
    vsup_width "the width of that step, for the same reason as vsup_on"
    loopbreak  "a bench switch that breaks the loop at the taps, not a circuit value"
    wbo        "the width of the comparators' decision at the taps; the hysteresis acts only once a state is past its midpoint, so a trip lies where the decision is half made, which 1 mV does not move"
    rbo        "the flags' output resistance, near that of the output gates; the flags drive no load in any compared figure"
    wlimit     "the width of the current limit's knee in pass current; the leaf's pull-up meets its straight line within about 0.5 mA of its threshold"
}

# Check that every parameter of the model is fitted or listed above
set missing [unaccounted [declared [file join $root model niprail.va]] [dict keys $parameters] [dict keys $unfitted]]
if {[llength $missing]} {
    error "model parameters neither fitted nor listed as unfitted: [join $missing {, }]"
}
dict for {key reason} $unfitted {
    if {[dict exists $parameters $key]} {
        error "model parameter $key is both fitted and listed as unfitted"
    }
    puts "fit: $key not fitted, $reason"
}

# Write the corner's parameters
file mkdir [file join $root build model fit]
set path [file join $root build model fit $corner.param]
set channel [open $path w]
dict for {key value} $parameters {
    puts $channel "$key [format %.6g $value]"
}
close $channel
puts "fit: parameters of $corner written to $path"
dict for {key value} $parameters {
    puts "fit: $key [format %.6g $value]"
}

# The model with this corner's parameters
set card ".model niprail_fit niprail [join [lmap {key value} $parameters {format %s=%.6g $key $value}]]"

# Return a device under test: the extracted transistors or the model
proc dut {kind name vcc vout iref en tap_a tap_b bo_a bo_b {broken 0}} {
    if {$kind eq "transistor"} {
        set fb [expr {$broken ? "${name}_fb ${name}_fbg" : "${name}_fb ${name}_fb"}]
        return "x$name $vcc 0 $vout vref $iref $en 0 0 $tap_a $tap_b $bo_a $bo_b $fb niprail_open"
    }
    set card [expr {$broken ? "niprail_open_loop" : "niprail_fit"}]
    return "N$name $vcc 0 $vout vref $iref $en 0 0 $tap_a $tap_b $bo_a $bo_b $card"
}

# Return the lines that load the model, for its decks only
proc loader {kind} {
    if {$kind eq "transistor"} {
        return ""
    }
    return "pre_osdi $::osdi"
}

# Return the DC supply, references, enable and core load of one regulator
proc sources {load} {
    return "Vcc vcc 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset set 0 1u
xiref vcc iref set bench_iref
Ren vcc en 1k
Iload vcc load $load
xload vout load 0 bench_load
Cload vout 0 200p"
}

set decks {}
foreach kind {transistor model} {
    set models [expr {$kind eq "model" ? "$card\n[string map {niprail_fit niprail_open_loop} $card] loopbreak=1" : ""}]
    set steer [expr {$kind eq "transistor" ? ".nodeset v(vout)=1.8 v(xdc.nbias)=0.9 v(xdc.nb)=0.9 v(xdc.clamp)=0" : ""}]

    # Output at 5 mA
    dict set decks dc_$kind "[prologue "$kind output at 5 mA"]
$models
[sources 5m]
[dut $kind dc vcc vout iref en tap_a tap_b bo_a bo_b]
$steer
.control
[loader $kind]
set num_threads=1
op
let vout_$kind = v(vout)
print vout_$kind
.endc
.end"

    # Loop-break phase margin at 0.1 and 5 mA
    foreach load {100u 5m} label {light full} {
        if {$kind eq "transistor"} {
            set break "Lbreak loop_fb loop_fbg 1e6\nCinject loop_fbg inject 1"
            set probe "-v(loop_fb)/v(loop_fbg)"
            set steer ".nodeset v(vout)=1.8 v(xloop.nbias)=0.9 v(xloop.nb)=0.9 v(xloop.clamp)=0"
        } else {
            set break "Lbreak tap_a tap_b 1e6\nCinject tap_b inject 1"
            set probe "-v(tap_a)/v(tap_b)"
            set steer ""
        }
        dict set decks loop_${label}_$kind "[prologue "$kind loop at $load"]
$models
[sources $load]
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p
[dut $kind loop vcc vout iref en tap_a tap_b bo_a bo_b 1]
$break
Vinject inject 0 dc 0 ac 1
$steer
.option pivrel=0.1
.control
[loader $kind]
set num_threads=1
op
ac dec 50 10 1g
let loop_gain = $probe
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let folded = unity_deg - 360*floor(unity_deg/360)
let folded = folded - 360*(folded gt 0)
let pm_${label}_$kind = folded + 180
print pm_${label}_$kind
.endc
.end"
    }

    # Start-up at 0.1 mA with EN tied to the ramp, and the supply current at no load
    dict set decks start_$kind "[prologue "$kind start-up and quiescent current"]
$models
Vcc vcc 0 PWL(0 0 100u {vdd})
Vref vref_src 0 1.2
Rref vref_src vref 10k
Ren vcc en 1k
Iset set 0 PWL(0 0 1u 1u)
xiref vcc iref set bench_iref
Iload vcc load 0.1m
xload vout load 0 bench_load
Cload vout 0 200p
[dut $kind st vcc vout iref en tap_a tap_b bo_a bo_b]
Vmeter vcc vcc_idle 0
Iset_idle set_idle 0 PWL(0 0 1u 1u)
xiref_idle vcc iref_idle set_idle bench_iref
Vmeter_ref iref_idle iref_pin 0
Cload_idle vout_idle 0 200p
[dut $kind idle vcc_idle vout_idle iref_pin en tap_ai tap_bi bo_ai bo_bi]
.control
[loader $kind]
set num_threads=1
tran 0.1u 400u
meas tran final avg v(vout) from=380u to=400u
let level = 0.95*final
meas tran reach when v(vout)=\$&level cross=last
meas tran supply avg i(vmeter) from=300u to=400u
meas tran reference avg i(vmeter_ref) from=300u to=400u
let startup_$kind = 1e6*reach
let iq_$kind = 1e6*(supply + reference)
print startup_$kind iq_$kind
.endc
.end"
}

# Brown-out thresholds at VOUT. With the loop broken, FBG is steered to a
# multiple of FB, so that the running regulator moves VOUT down through both
# falling thresholds and back up through the rising ones. VOUT moves at
# 0.1 mV/us through 30 mV about each falling threshold and 0.2 mV/us about
# each rising one, because a faster ramp reads the comparators' own lag at
# small overdrive, 1 to 2 mV at 1 mV/us.
set ramp {0 1.8 20u 1.8 40u 1.72 340u 1.69 360u 1.635 660u 1.605 680u 1.625 880u 1.665 900u 1.71 1100u 1.75}
foreach kind {transistor model} {
    set models [expr {$kind eq "model" ? "[string map {niprail_fit niprail_open_loop} $card] loopbreak=1" : ""}]
    if {$kind eq "transistor"} {
        set steer "Bsteer bo_fbg 0 v = v(bo_fb) * 1.8 / v(target)
.nodeset v(vout)=1.8 v(xbo.nbias)=0.9 v(xbo.nb)=0.9 v(xbo.clamp)=0"
    } else {
        set steer "Bsteer tap_b 0 v = v(tap_a) * 1.8 / v(target)"
    }
    dict set brownout_decks brownout_$kind "[prologue "$kind brown-out thresholds"]
$models
[sources 1m]
[dut $kind bo vcc vout iref en tap_a tap_b bo_a bo_b 1]
Vtarget target 0 PWL($ramp)
$steer
.control
[loader $kind]
set num_threads=1
save v(vout) v(bo_a) v(bo_b)
tran 0.1u 1100u
meas tran bo_fall_a_$kind find v(vout) when v(bo_a)=[expr {$vdd / 2.0}] rise=1 td=10u
meas tran bo_fall_b_$kind find v(vout) when v(bo_b)=[expr {$vdd / 2.0}] rise=1 td=10u
meas tran bo_rise_a_$kind find v(vout) when v(bo_a)=[expr {$vdd / 2.0}] fall=1 td=660u
meas tran bo_rise_b_$kind find v(vout) when v(bo_b)=[expr {$vdd / 2.0}] fall=1 td=660u
print bo_fall_a_$kind bo_fall_b_$kind bo_rise_a_$kind bo_rise_b_$kind
.endc
.end"
}

puts "fit: model and transistor simulations at $corner"
set figures [run $decks]

# Compare the model with the extracted transistors
set results {}
foreach name {vout pm_light pm_full startup iq} {
    dict set results ${name}_model [figure $figures ${name}_model]
    dict set results ${name}_transistor [figure $figures ${name}_transistor]
}
dict set results vout_error_mv [expr {1000.0 * abs([dict get $results vout_model] - [dict get $results vout_transistor])}]
dict set results iq_error_pct [expr {100.0 * abs([dict get $results iq_model] / [dict get $results iq_transistor] - 1.0)}]
dict set results pm_light_error_deg [expr {abs([dict get $results pm_light_model] - [dict get $results pm_light_transistor])}]
dict set results pm_full_error_deg [expr {abs([dict get $results pm_full_model] - [dict get $results pm_full_transistor])}]
dict set results startup_error_pct [expr {100.0 * abs([dict get $results startup_model] / [dict get $results startup_transistor] - 1.0)}]
dict for {key value} $results {
    puts "$key = [format %.6g $value]"
}

# Compare the brown-out thresholds apart, so that a divider whose ratio has
# moved VOUT out of the ramps still leaves the figures above. Without this
# figure its row fails for want of a value.
puts "fit: brown-out simulations at $corner"
if {[catch {run $brownout_decks} brownout_figures]} {
    puts "fit: no brown-out comparison at $corner, so brownout_error_mv is not printed: $brownout_figures"
    exit 0
}
set results {}
foreach name {bo_fall_a bo_fall_b bo_rise_a bo_rise_b} {
    dict set results ${name}_model [figure $brownout_figures ${name}_model]
    dict set results ${name}_transistor [figure $brownout_figures ${name}_transistor]
}
dict set results brownout_error_mv [threshold_error $results]
dict for {key value} $results {
    puts "$key = [format %.6g $value]"
}
