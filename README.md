# niprail

niprail is a low-dropout regulator on SKY130 that turns a noisy 4.5 to 5.5 V pad
supply (VCC) into a 1.8 V rail (VOUT) for a 5 mA digital core with 200 pF of its
own capacitance, over a junction range of -55 to 125 C. It is the classic
Miller-compensated regulator of a 0.35 um eSIM platform, ported to the kit's
g5v0d10v5 thick-oxide devices. Every block is transistor level.

An NMOS-input five-transistor amplifier compares 2/3 of VOUT with the 1.2 V
bandgap reference and drives the gate of a 1000 um PMOS pass device. A Miller
capacitor from the amplifier output to VOUT splits the two loop poles. A bias
mirror scales the 1 uA reference current into the amplifier tail and a 13 uA
bleed. A supervisor holds the regulator off until VCC and the reference current
are present, and the divider brings out two monitor taps.

Two currents around the amplifier let the rail hold through a noisy supply. A
supply-slope feed-forward turns dVCC/dt into a current through one MIM unit
(1/23 of the Miller capacitor) and mirrors it 23 times into the gate, so the
gate follows VCC without the pair having to supply the Miller current. A
load-adaptive tail adds about 1/50 of the pass current to the amplifier's
16 uA tail, which raises the loop gain at 5 mA and leaves the light-load
margins alone. Both sit in the leaf `niprail_boost`, beside a current limit:
a 1/2000 replica of the pass device, against five bias units, pulls the gate up
once the pass current passes 9.6 to 10.8 mA at VSD = 2.7 V (the model bench's
fit of the leaf, in its run under Model), so
a shorted VOUT draws 12.5 to 16 mA and the rail comes back without overshoot
when the short is removed (extracted layout, the CI run under Results).

Two comparators on the divider taps, in the leaf `niprail_brownout`, report a
low rail to the core's controller. BO_A rises when VOUT falls below 1.705 V,
the window's lower edge, and BO_B below 1.62 V, where the core's logic still
holds its state. Both have 20 to 35 mV of hysteresis (extracted layout, the CI
run under Results) and a deglitch of about 0.5 us, which the tap switches'
short dips do not pass, and both stay high while the regulator is disabled or
held off. They draw 1.3 to 1.5 uA together (the drawn leaf's own extraction in
the same run).

The whole regulator is drawn in Magic from short Tcl scripts and signed off on
its extraction. There is no clocked logic: enable and the tap selects are pins,
and the control leaf is transistor-level static CMOS, so the project has no
logic bench or logic flow.

```
 VCC ──────┬──────────────────┬────────────────────────┐
           │  [boost] slope ──┤ feed-forward into GATE │
           │     replica ─► tail boost, current limit  │
 IREF ─►[bias]──tail──►┌──────┴───┐   gate  ┌──────────┴───┐
           │     VREF ►│(−) amp (+)├───┬───►│ pass PMOS,    │
 EN ──►[supervisor]    └─────▲────┘   │     │ release clamp │
        [control] EN_H,EN_B  │FB     ═╪═ Cc └───────┬──────┘
 SEL_A,B   │                 │        └─────────────┤ VOUT ─► core (0.1 to 5 mA, 200 pF)
           │                 │  ┌───────────────────┤
 TAP_A ◄───┴── tap switches ◄┼──┤ divider, 27 units │
 TAP_B ◄─────────────────────┼──┤ TAP 19/27, 20/27  │
 BO_A,B ◄─[brown-out]◄─TAPA,B│  │ (TAPA, TAPB)      │
            VREF ─┘          └──┤ FB 18/27, bleed   │
                                └────── VSS ────────┘
```

## Results

Every row below runs on the extracted layout: `niprail_open` as drawn, with
the capacitance that Magic extracts and the VCC and VOUT straps as metal-4
resistors, under the benches' sources and loads. The table was made by the
`signoff run signoff/niprail.toml` inside `.ci/run` in a fresh clone on
2026-12-25 and printed by `tclsh scripts/results.tcl
build/signoff/niprail/spec/table.md signoff/niprail.limits.toml
signoff/niprail.toml`. Worst is the value nearest its limit over the four
corners (tt, ss_cold, ss_hot, ff_hot), and over 30 fixed-seed mismatch samples
at each corner for the mismatch rows. The run ended in SIGNOFF OPEN: every row
is met except `line_step_fast_peak` and `gate_oxide`, which stand in
`signoff/pending` with their three recorded attempts each (see Open items), and
the two stretch rows on the same 1 us supply edges. The model
rows compare the Verilog-A model with the extracted transistors (see Model).

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| `function_typical` | at most 90 | 3.436 | mV | tt | met, extracted |
| `function` | at most 90 | 9.9195 | mV | ff_hot | met, extracted |
| `output_low` | at least 1.71 | 1.8005 | V | ss_cold | met, extracted |
| `output_high` | at most 1.89 | 1.8099 | V | ff_hot | met, extracted |
| `output_low_mismatch` | at least 1.71 | 1.7946 | V | tt sample 30 | met, extracted |
| `output_high_mismatch` | at most 1.89 | 1.8269 | V | ff_hot sample 27 | met, extracted |
| `line_load_regulation` | at most 20 | 7.68 | mV | ff_hot | met, extracted |
| `phase_margin` | at least 45 | 60.72 | deg | ss_cold iload=5m | met, extracted |
| `gain_margin` | at least 10 | 16.107 | dB | ss_cold iload=100u | met, extracted |
| `startup` | at most 200 | 168.2 | us | ss_cold | met, extracted |
| `undershoot` | at most 150 | 57.914 | mV | ss_hot | met, extracted |
| `quiescent` | at most 100 | 45.631 | uA | tt | met, extracted |
| `quiescent_stretch` | at most 50 | 45.631 | uA | tt | met, extracted (stretch) |
| `supply_rejection` | at least 40 | 43.789 | dB | ff_hot | met, extracted |
| `supply_rejection_stretch` | at least 20 | 22.707 | dB | ss_hot | met, extracted (stretch) |
| `model_agreement` | at most 5 | 1.565 | mV | ff_hot | met, model against extracted |
| `regulator_peak` | at most 1.95 | 1.8743 | V | ss_hot | met, extracted |
| `startup_peak` | at most 1.95 | 1.8345 | V | ff_hot | met, extracted |
| `load_step_peak` | at most 1.95 | 1.8724 | V | ss_hot | met, extracted |
| `tap_selected` | at most 5 | 0.29466 | mV | ff_hot | met, extracted |
| `tap_deselected` | at most 5 | 0.00049477 | mV | ff_hot | met, extracted |
| `shutdown_current` | at most 1 | 0.22122 | uA | ff_hot | met, extracted |
| `shutdown_output` | at most 0.05 | 1.8583e-06 | V | ff_hot | met, extracted |
| `startup_no_bias` | at most 0.1 | 0.049144 | V | ff_hot | met, extracted |
| `reference_current` | at least 0.97, at most 1.03 | 1.0005 | uA | ff_hot | met, extracted |
| `regulation_enabled` | at least 1 | 1 |  | tt | met, extracted |
| `regulation_enabled_mismatch` | at least 1 | 1 |  | tt sample 1 | met, extracted |
| `tail_headroom` | at least 0.1 | 0.12388 | V | ss_cold | met, extracted |
| `phase_margin_no_load` | at least 30 | 36.234 | deg | ss_cold iload=0 | met, extracted |
| `loop_enabled` | at least 1 | 1 |  | tt | met, extracted |
| `supply_rejection_enabled` | at least 1 | 1 |  | tt | met, extracted |
| `line_step_enabled` | at least 1 | 1 |  | tt | met, extracted |
| `line_step_low` | at least 1.71 | 1.7669 | V | ss_hot | met, extracted |
| `line_step_high` | at most 1.89 | 1.8418 | V | ss_hot | met, extracted |
| `line_step_fast_low` | at least 1.71 | 1.5695 | V | ss_hot | missed, extracted (stretch) |
| `line_step_fast_high` | at most 1.89 | 2.0651 | V | ss_hot | missed, extracted (stretch) |
| `line_step_fast_peak` | at most 1.95 | 2.0651 | V | ss_hot | missed, extracted |
| `quiescent_every_corner` | at most 50 | 48.908 | uA | ff_hot | met, extracted |
| `loaded_supply` | at most 200 | 166.07 | uA | ff_hot | met, extracted |
| `short_current` | at least 7.5, at most 25 | 12.534 | mA | ss_cold | met, extracted |
| `short_settling` | at most 0.5 | 2e-05 | mA | ss_cold | met, extracted |
| `short_recovery` | at most 50 | 1.9885 | us | ss_cold | met, extracted |
| `short_release_peak` | at most 1.95 | 1.8062 | V | ff_hot | met, extracted |
| `brownout_threshold` | at most 15 | 3.094 | mV | ss_hot | met, extracted |
| `brownout_threshold_mismatch` | at most 15 | 10.778 | mV | ss_hot sample 1 | met, extracted |
| `brownout_hysteresis_low` | at least 10 | 20.195 | mV | ss_cold | met, extracted |
| `brownout_hysteresis_high` | at most 40 | 35.003 | mV | ss_hot | met, extracted |
| `brownout_response` | at most 2 | 1.7905 | us | ff_hot | met, extracted |
| `brownout_load_step` | at most 0.1 | 1.1375e-07 | VCC | ff_hot | met, extracted |
| `brownout_select` | at most 0.1 | 3.5848e-05 | VCC | ss_cold | met, extracted |
| `brownout_disabled` | at least 0.9 | 1 | VCC | tt | met, extracted |
| `brownout_held` | at least 0.9 | 0.99939 | VCC | ss_hot | met, extracted |
| `brownout_clear` | at most 50 | 1.0494 | us | ss_hot | met, extracted |
| `brownout_settled` | at most 0.1 | 0.014488 | VCC | tt | met, extracted |
| `gate_oxide` | at most 5.5 | 5.6048 | V | ff_hot | missed, extracted |
| `model_iq_agreement` | at most 5 | 3.1165 | % | ff_hot | met, model against extracted |
| `model_pm_light_agreement` | at most 5 | 1.1368 | deg | ss_cold | met, model against extracted |
| `model_pm_full_agreement` | at most 5 | 1.5541 | deg | ss_cold | met, model against extracted |
| `model_startup_agreement` | at most 20 | 9.4209 | % | ss_cold | met, model against extracted |
| `model_brownout_agreement` | at most 5 | 0.45 | mV | ss_cold | met, model against extracted |

Quiescent current on the schematic (the leaf netlists without layout, from
`signoff sim signoff/niprail.toml quiescent --corner tt --schematic`) is
45.63 uA at tt, the same as on the extraction above.

The delivered cell `niprail` ends in SIGNOFF PASS in
`signoff run signoff/niprail_layout.toml` (same CI run): zero DRC errors in
KLayout's and Magic's decks, an LVS match, a worst settled output error of
9.92 mV (ff_hot) against 90 mV on its extraction at tt, ss_cold and ff_hot, a
LEF abstract that matches the layout, and an area of 66 254 um2 against its own
row of 67 500 um2. The drawn brown-out leaf alone ends in SIGNOFF PASS in
`signoff run signoff/niprail_brownout.toml` (same run), with both comparators
drawing 1.30 to 1.50 uA at the four corners (`brownout_current`, at most 4 uA),
a figure that the regulator's extraction cannot separate from the rest. `make
capm` in the same run found no capm.10 edge in the drawn `niprail`.

At no load the loop is stable but with less margin than the locked rows ask at
0.1 mA. The CI run gives 36.2 to 38.1 deg of phase margin and 9.6 to 11.0 dB
of gain margin at no load (iload = 0), the lowest at ss_cold, where the 13 uA
bleed and the brown-out comparators' inputs on the taps take about 2.6 deg and
0.8 dB from the figures before they were added. The own row
`phase_margin_no_load` holds 30 deg there. Magic adds about 1.9 pF across the
Miller array in the extraction (79 fF a unit, which looks like the metal-4 to
metal-3 overlap that the MIM plate shields). In the design review's loop-bench
run on the extracted netlist of the earlier two-column layout, removing it
lowered the no-load margins at
ss_cold from 40.27 to 39.37 deg and from 10.33 to 10.20 dB, so the extracted
no-load margins above read about 0.9 deg and 0.1 dB high. The datasheet gives
the range of load capacitance over which the loop keeps its margins.

signoff does not check the voltage across devices, so the own row
`gate_oxide` holds the largest |VGS| and |VGD| of every g5v0d10v5 device of
the regulator to 5.5 V. The bench `stress` runs the start-up cases (EN tied to
the ramp at 0.1 mA, EN raised late at 5 mA), the 1 us supply steps at 0.1 and
5 mA and a 1 ohm output short at 1 mA, with Gear integration and a relative
tolerance of 1e-4, and `scripts/stress.tcl` reads the devices from the run's
netlist and prints the worst device beside `gate_oxide_v` and
`drain_source_v`. In the CI run (extracted) the row is missed at every corner
by 2 to 105 mV (see the table and Open items). At VCC = 5.5 V any node that an
edge moves beyond a rail puts more than 5.5 V across some oxide. The worst
devices that `scripts/stress.tcl` printed in that run show it: at ff_hot the
late enable moves the bias detector's DETECT about 0.1 V below VSS while
EN_REF sits at VCC, and at tt and ss_cold the supervisor's NOBIAS dips a few
millivolts below VSS while its ABOVE sits at VCC, on a 1 us supply edge. Three attempts are recorded in `doc/attempts/`. The first two, Gear
integration and a supervisor supply stack that is never switched, removed
figures of 6.4 V and more that came from the integration and from the kit's
quasi-static models. The third, a slow bias switch, moved the worst node to
the next enable switch and was not kept. The stress bench does not toggle
SEL_A or SEL_B. A select edge pulls the control leaf's switch-gate node below
VSS, which puts more than 5.5 V across the gate of the inverter that it
drives, even at VCC = 5.0 V (a run of the extracted regulator with 100 ns
select edges, recorded as E1 in the design review).

## Layout

![niprail layout](doc/niprail_layout.png)

The picture shows the delivered cell `niprail` as built by `make layout` and
rendered by `make picture` (`scripts/layout_png.py`, KLayout in batch). Each leaf
is drawn by a short Magic Tcl script under `layout/` with the kit's device
generators, and labels its ports on metal 3 along its west edge.

The assembly (`layout/niprail_open.tcl`) stands the Miller array on the west and
places the other leaves east of it in a column two leaves wide, about one
channel of metal-2 lanes. The control logic, the supervisor and the bias unit
array are turned over on the channel's west side, so that their pins face it.
The amplifier, the divider and the pass device sit on its east side. The bias
switches and the feed-forward leaf `niprail_boost` stand east of the amplifier
and the divider, and their pins reach the channel in metal 4 over those two
leaves, which have no metal 4 of their own. The brown-out leaf fills the corner
between the Miller array and the control leaf and supervisor, as an L whose
upper part is 30 um wide, and its pins reach the channel level with the control
leaf's own pins. The Miller array's GATE and VOUT pins turn to metal 4 in the
gap beside the array and cross the brown-out leaf's lowest 10.3 um to the two
westmost lanes, so no wiring passes under the array. `layout/niprail.tcl` adds
the one metal-2 bridge from FB to FBG that closes the loop in the delivered
cell.

The VCC and VOUT straps are metal-4 resistors (`res_generic_m4`, w = 10 um and
l = 200 um, near 0.94 ohm each) over the channel. Each is drawn by the kit's
generator as a snake of two fingers of 99.8 um, 0.4 um apart, which Magic
extracts as l = 200 um. The generator's own gap of 0.14 um fails rule m4.5ab of
the kit's KLayout deck. Both ends of a strap lie level with the pass device's
pin. The east finger runs on in metal 3 to the pass device, and the west finger
lands on its lane and carries the regulator's pin. The divider senses VOUT at
that pin, so the output strap is inside the loop.

| Matched group | How it is drawn |
|---|---|
| input pair | 16 fingers of 8.75 / 2 um in the order ABBA ABBA, between two dummy fingers of the same diffusion with both strips on TAIL and the gate on VSS |
| mirror load | fingers AA BB BB AA between two tied-off dummy fingers |
| divider | 31 units in one row, the 18 lower and 9 upper units interleaved about the centre, two dummies at each end |
| bias units | 38 units and 7 dummies in three rows of 15, all in one orientation, a dummy at each end of every row. Tail and bleed fill a checkerboard that is point symmetric about the IREF diode, so the tail's centroid is the diode's and the bleed's lies 0.75 um east of it. Each brown-out tail is two units in series on a diagonal through the diode. The detector units sit at the corners |
| Miller capacitor | 23 units of 30 x 30 um in a 5 x 5 grid, two dummies with shorted plates, top plates on GATE |
| feed-forward outputs | MRISE1 to MRISE23 and the diode MRISED in two rows of 12 that face one channel, the diode sixth in the upper row. MFALL1 to MFALL23 and MFALLN are drawn the same way |
| feed-forward bias | MBIASP beside MBIASQ and MFALLD beside MFALLM in one row. Facing them, MSTACKU beside MFOLLOW, then MSTACKL, MSENSE and MRISEIN side by side |
| load-adaptive tail | MREPLICA across the channel from its diode MREPLICAD and the tail units MTAIL1 to MTAIL3, which sit side by side |
| slope capacitor | one cap_mim_m3_1 unit of 30 x 30 um below the feed-forward rows, top plate on SLOPE |
| current limit | MLIMIT beside the bias row's east end; its reference units MLIMITREF1 to MLIMITREF5 side by side in a row of their own above the top VSS rail |
| brown-out input pairs | each pair on one diffusion in the order dummy, REF, IN, IN, REF, dummy (two fingers a device, ABBA), the dummies' gates on VSS; pair B turned over below pair A, sharing its tap |
| brown-out mirrors | each comparator's three diode units, three output units and hysteresis unit in a 3 x 3 common-centroid block with two dummies, the blocks side by side |

Every PMOS of `niprail_boost` lies in one well on VCC_PASS. Nothing below
metal 2 may lie under a MIM plate (rule capm.10), so the supervisor's deglitch
capacitors sit above its devices and the slope capacitor below the boost leaf's
rows. A KLayout batch run of the capm.10 lines of the kit's full deck
(`sky130A.lydrc`) finds no edge in `niprail`. The release clamp's 8 um sense
inverter is drawn on its side to keep the pass leaf's width.

| Cell | Width by height (um) |
|---|---|
| `niprail_miller` | 163.9 by 159.2 |
| `niprail_pass` | 105.8 by 61.0 |
| `niprail_units` | 84.5 by 53.4 |
| `niprail_divider` | 68.5 by 62.0 |
| `niprail_supervisor` | 58.0 by 48.8 |
| `niprail_control` | 39.4 by 54.6 |
| `niprail_amp` | 48.2 by 31.4 |
| `niprail_boost` | 41.3 by 77.0 |
| `niprail_brownout` | 48.3 by 105.4 (an L) |
| `niprail_bias` | 11.8 by 28.8 |
| `niprail` | 411.9 by 160.8 |

The cell takes 66 254 um2 (`niprail.area_um2` = 66254 in the CI run's
`signoff run signoff/niprail_layout.toml`, which ended in SIGNOFF PASS),
within the own row of 67 500 um2, the area of the 0.35 um block. The goal of
0.05 mm2 is missed. The leaves' bounding boxes alone take 56 413 um2 before any
wiring (the brown-out leaf counted whole, although it is an L), and the Miller
capacitor is almost half of that at the MIM's 2 fF/um2, so the goal needs
smaller leaves. The channel is 45 um wide because the two straps stand side by
side over it.

## Model

`model/niprail.va` is a Verilog-A model with the pins of `niprail`, compiled by
OpenVAF (`make model`) and loaded through the configuration's `[spice] osdi`.
The divider ratio and VREF set the target; the amplifier is a tanh-limited
transconductor whose slew limit is the tail current, with its output resistance
and offset; the pass device follows an EKV law from weak to strong inversion;
the Miller, gate and load capacitances and the divider's delay at FB set the
poles; the bias, bleed, divider, supervisor and boost currents make up the
quiescent current; and EN, the supervisor's VCC threshold and IREF act through
smooth steps. It has no event functions, which OpenVAF compiles but simulates
wrongly.

The boost leaf enters the model in two parts. The load-adaptive tail adds a
current to the amplifier's tail, and so to its gm and slew limit, that is a
ratio of the pass current. The ratio falls with the log of the pass current,
from about 1/30 at no load to 1/60 at 5 mA at tt (the fitted tail boost in
the table below over the pass current), and is held below the point
where the added tail would stop growing with the load. With the larger tail
the pair moves towards moderate inversion, so its gm per tail current follows
the EKV form with the pair's specific current (`ispec_pair`), and the added
tail brings its own output conductance and balance voltage (`vearly_boost`,
`vsg_boost`). The supply-slope feed-forward turns the slope capacitor's
current into a voltage on an internal node that grows as the asinh of that
current, as the class-AB input does, follows it with one linear pole for the
mirrors, and sources that current into GATE on a rising supply or sinks it on
a falling one. Each side rests at the leaf's output rest current. Its small
signal time constant is `tff`, and a large edge shortens it as it does in the
leaf. The two sides do not cancel exactly at rest, so a small current that
depends on VSG and VCC is sunk from GATE.

The command bench `model` (`model/fit.tcl`) fits the parameters at each corner
from simulations of the leaves, writes them to `build/model/fit/CORNER.param`,
and then simulates the model and the extracted `niprail_open` side by side. The
leaf simulations cover the IREF diode and the tail, bleed and detector units,
the amplifier's transfer, output resistance and output capacitance, the pass
device's current at VSD = 2.7 and 1.2 V and its gate capacitance, the gate
pull-up and output discharge of the disabled pass leaf, the divider and its
delay from VOUT to FB at 1 MHz, the Miller capacitor, the supervisor's
threshold, current and bias-detector pull-up, and the tap switches'
on-resistance. The amplifier is biased with the tail current that the bias
units carry at the corner, which is also the model's tail current (`ntail`
times IREF), and once more with the tail boost at 5 mA added.

The boost leaf is simulated twice. An AC run drives its VCC with GATE held 1 V
below VCC and gives the feed-forward's capacitance at 10 kHz and its two poles,
from the frequency where the admittance into GATE turns real and its real part
there. An operating point with GATE at VCC, where the sourcing side is cut off,
gives the rest current. A sweep of GATE gives the tail boost, the leaf's supply
current and its rest current into GATE. In that sweep the boost's TAIL is tied
to the amplifier's tail rather than held at a fixed voltage, because the pair
pulls TAIL low at 5 mA (the regulation bench's lowest TAIL is 0.124 V, own row
`tail_headroom` in the CI run under Results), where the boost mirror carries
less than it would at a fixed 0.3 V. The bench fails when a figure is missing
or is no number, and when a parameter of the model is neither fitted nor listed
below. `FIT_JOBS` sets how many ngspice runs the bench starts at once (2 by
default); set it to 1 when `signoff sim -j 2` runs two corners side by side.

| Parameter | Value | Why it is not fitted |
|---|---|---|
| `rclamp` | 1 kohm | holds GATE within the rails and conducts only within a few tenths of a volt of a rail, where the amplifier has left its linear range |
| `en_width` | 0.1 V | EN and SEL switch rail to rail in every bench, so the width about VCC/2 only smooths the step |
| `vcc_width` | 50 mV | smooths the supervisor's VCC threshold, well inside its hysteresis |
| `iref_width` | 2 nA | smooths the bias detector's threshold; a fifth of the lowest fitted `iref_on`, so the model stays off with IREF absent |
| `vsup_on`, `vsup_width` | 1.0 V, 0.1 V | place the supervisor's current on a rising VCC below `vcc_on`; that current is under 1 % of the quiescent current and moves no compared figure |
| `loopbreak` | 0 | a bench switch that breaks the loop at the taps |

The boost leaf's fitted parameters, from `FIT_JOBS=1 signoff sim -j 4
signoff/niprail.toml model --corner tt,ss_cold,ss_hot,ff_hot` on the extracted
layout on 2026-12-25 (the model bench's run below, whose compared figures are
those of the CI run under Results), are below (`cc` includes the extracted
wiring). The feed-forward delivers 9 to 19 % more than the Miller capacitance
needs, because its output units carry more than their diodes' current at their
drain voltages (channel-length modulation); the most is at ff_hot. Outputs of
21 or 22 units would centre the gain, but in the line-step cases on the
schematic leaves (ngspice, 1 us edges) they raised the 0.1 mA peak at ss_hot
from 2.048 to 2.052 and 2.057 V, because the extra gain offsets part of the
input's delay, so the 23 units are kept.

| Corner | `cff` (pF) | `cff` / `cc` | `tff` (us) | `tff_lag` (us) | `kboost` | `kboost_slope` | Tail boost at no load (uA) | Tail boost at 5 mA (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 46.82 | 1.120 | 0.478 | 0.166 | 0.0173 | -0.0034 | 0.77 | 83.7 |
| ss_cold | 50.95 | 1.086 | 0.506 | 0.163 | 0.0142 | -0.0024 | 0.57 | 68.6 |
| ss_hot | 51.32 | 1.094 | 0.801 | 0.226 | 0.0162 | -0.0018 | 0.52 | 78.3 |
| ff_hot | 43.94 | 1.188 | 0.449 | 0.167 | 0.0203 | -0.0043 | 0.99 | 98.0 |

In the model, FB follows `kfb` times VOUT through the divider's Thevenin
resistance, `rdiv kfb (1 - kfb)`, into the capacitance `cfb`, which is set so
that FB lags VOUT by the divider leaf's delay with the brown-out comparators'
inputs on its taps (5.6 to 8.3 ns on the leaves and 11.6 to 16.2 ns with the
extracted wiring over the four corners, in the CI run's model bench). In the
loop-break view TAP_A carries FB.

The model's flags BO_A and BO_B are continuous-time comparators. Each has an
internal state node that sets slowly, with the leaf's deglitch delay, and
clears fast, and past its midpoint the state raises the threshold by the
hysteresis. The falling thresholds, hysteresis and delays are fitted from the
brown-out leaf with its bias units (a tap ramp at 0.1 mV/us and tap steps), and
the flags are forced high while the model is disabled or held off. The current
limit pulls GATE up from VCC by `klimit` times the pass current at
VSD = 2.7 V above `nlimit` times IREF, fitted from a sweep of the boost leaf.
The own row `model_brownout_agreement` compares the falling thresholds at VOUT
of the model and of the extracted transistors, with the loop broken at FB and
FBG driven so that the running regulator moves VOUT through each threshold at
0.1 mV/us. In the CI run they agree within 0.23 to 0.45 mV over the corners.
The model's short current reads 15 to 24 % above the transistors' (a design run
on the leaf netlists), because its pass-device law is extrapolated to VSD near
5 V; the short is not one of the model's compared figures. `doc/notes/protection_model.md`
describes the fit.

The leaves are simulated from their schematics, so their fits see no wiring.
The bench therefore reads the capacitors of `niprail_open` from the netlist
under test (`$SIGNOFF_NETLIST`) and from the schematic (`spice/niprail.spice`
with the leaf netlists that signoff passes), flattens both, and adds the
difference to the model at its nodes:

| Extracted capacitance | Model parameter |
|---|---|
| GATE to VOUT and VOUT_PASS | `cc` |
| GATE to VCC and VCC_PASS | `cgate` |
| the rest of GATE's | `cgate_amp` |
| the divider's nets, weighed at FB | `cfb` |

A capacitor on the divider's nets is weighed by its share of the first-order
delay from VOUT to FB, with the divider's nets placed by walking its chain of
poly resistors down from VOUT, VOUT_PASS taken as the output and every other
net as AC ground. The schematic holds no capacitors, so with `--schematic`
every wiring figure is 0 and the model keeps the leaves' values. The bench
fails when a netlist cannot be read or holds a line that it cannot parse, when
`niprail_open`, one of its nets or the divider's chain is missing, and when a
subcircuit is defined twice with different contents.

The wiring that the extraction adds is the same at every corner, from the
same run of the model bench on the extracted layout:

| Net | Wiring (fF) | Taken into the model |
|---|---|---|
| GATE | 2275.5 | 1988.1 to VOUT into `cc` (4.2 to 5.4 % more), 100.4 to VCC into `cgate`, 187.0 into `cgate_amp` |
| FB | 39.9 | with the other divider nets, 161.0 weighed at FB into `cfb` |
| FBG | 49.0 | no |
| VOUT | 2436.6 | 1988.1 to GATE, as above |
| TAIL | 198.8 | no |

Most of GATE to VOUT is the capacitor that Magic adds across each MIM unit of
the Miller array. The divider's wiring about doubles its delay (see above), and
it is the wiring that moves the phase margin at 5 mA. In a run of the bench's 5
mA loop deck alone at ss_cold on the extracted netlist, made before the
brown-out comparators were added, the margin was 81.3 deg as extracted, 83.8
deg with the capacitors on the divider's nets removed, and 81.4 deg with every
other capacitor removed. The same deck, with FB measured against VOUT at 1 MHz,
gave a delay of 8.61 ns at ss_cold and 7.44 ns at tt, against the model's 8.46
and 7.32 ns. The model has no node for TAIL, whose wiring moved that margin by
0.04 deg. FBG is the amplifier's input, which the model bench's loop-break
decks drive from their source, so its wiring sets no pole there. In the closed
regulator FBG is tied to FB, and its wiring and the pair's gate capacitance add
to the divider's delay, which the model leaves out. The rest of VOUT's wiring,
0.45 pF, is 0.2 % of the benches' 200 pF load.

The model bench on the extracted layout (`FIT_JOBS=1 signoff sim -j 4
signoff/niprail.toml model --corner tt,ss_cold,ss_hot,ff_hot` on 2026-12-25,
whose extracted figures are those of the CI run under Results) and on the leaf
netlists (the same command with `--schematic`, the same day) gives the largest
differences below over the four corners, against the locked 5 mV and own rows
of 5 %, 5 deg and 20 % whose reasons are in `signoff/niprail.toml`.

| Figure | Extracted | Leaf netlists | Limit |
|---|---|---|---|
| Output at 5 mA | 1.57 mV | 1.52 mV | 5 mV |
| Quiescent current | 3.12 % | 3.05 % | 5 % |
| Phase margin at 0.1 mA | 1.14 deg | 1.01 deg | 5 deg |
| Phase margin at 5 mA | 1.55 deg | 1.71 deg | 5 deg |
| Start-up time | 9.42 % | 8.18 % | 20 % |

The quiescent current is 0.2 to 1.5 uA under the transistors' (the most at
ff_hot), because the model leaves out the pass leaf's replica branch and
release clamp inverter and the amplifier's junction leakage at 125 C. The
model's margin is high at every corner, by 0.3 to 1.0 deg at 0.1 mA and 1.3 to
1.7 deg at 5 mA on the leaf netlists and by 0.6 to 1.1 and 1.1 to 1.6 deg on
the extraction. At 5 mA the tail boost raises the crossover to 0.81 to 1.23 MHz
(`signoff sim -j 4 signoff/niprail.toml loop --corner tt,ss_cold,ss_hot,ff_hot
--at iload=5m` on the extracted layout on 2026-12-25; 0.85 to 1.29 MHz with
`--schematic`), where the amplifier's mirror pole and the other poles that the
model leaves out cost more. signoff reports the model rows as "on the
schematic" because the bench also names the schematic leaves it fits from; in
`signoff run` the transistor side of every comparison is the extracted
`niprail_open`.

The model's sweeps run outside CI: `make sweep-regulation` (temperature -55 to
125 C by supply 4.5 to 5.5 V at 0.1 and 5 mA) and `make sweep-load-step` (steps
up to 5 mA with 1, 3 and 10 us edges, then supply edges of 4.5 to 5.5 V and
back in 1 us at 0.1 and 5 mA, with and without the feed-forward), each at every
corner's fit. Their tables are `doc/sweeps/regulation.md`,
`doc/sweeps/load_step.md` and `doc/sweeps/line_step.md`, with the command and
date that made them, from the fit of the run above. The datasheet is
`doc/datasheet.md`, with its curves from `make plots` and `make curves` and its
porting note.

In those sweeps the model holds 1.8002 to 1.8072 V over supply, load and
temperature, with at most 4.4 mV of line plus load regulation (ff_hot fit),
against 2.7 to 7.7 mV from the regulation bench on the extraction in the CI run
under Results, so the model understates line plus load regulation by a few
millivolts. Load steps with the specification's 10 us edges undershoot by at
most 58 mV and peak at 1.876 V (ss_hot fit); with 1 us edges the ss_hot fit
undershoots by 161 mV and peaks at 2.006 V, and the ff_hot fit peaks at 1.968
V. Through 1 us supply edges the model holds VOUT within 1.668 to 1.936 V at 5
mA and 1.508 to 2.088 V at 0.1 mA (both at ss_hot), against 1.602 to 2.005 V
and 1.109 to 2.474 V with the feed-forward removed. The line-step bench on the
extraction gives 1.662 to 1.939 V and 1.570 to 2.065 V there (`make sim
BENCH=line_step CORNER=ss_hot` on 2026-12-25, the same figures as the CI run
under Results). In the model, as in the transistors, the light-load case misses
the window because the feed-forward's poles lag a 1 us edge, so VOUT first
rises while the feed-forward catches up and dips once it overshoots after the
edge. The model's supply rejection at 5 mA and tt is drawn beside the extracted
one in the datasheet.

## Sizing

The sizes come from gm/ID tables of the kit's g5v0d10v5 devices at tt, ss and
ff and at -55, 27 and 125 C, which `make gmid` writes (see `gmid/README.md`).
The operating points below are those device sweeps of `make gmid`, simulated
on single transistors, except the Miller capacitor's, which comes from the
schematic-level sweep in its note, and those of the boost leaf, which come from
the model bench's leaf fits in the CI run (see Model).

| Device | Size | Operating point |
|---|---|---|
| input pair | 70 / 2 um, 8 fingers a side, common centroid | 8 uA a side, gm/ID 18 at tt and 27 C, gm 144 uS |
| mirror load | 38 / 4 um, 4 fingers | gm/ID 9, VSG 1.22 V at tt and 27 C |
| bias unit | 13 / 4 um | 1 uA, gm/ID 22 and VDSAT 62 mV at ss and -55 C |
| tail, bleed, bias detector | 16, 13 and 4 bias units, in a three-row array about the IREF diode | 16 uA and 13 uA; the detector can sink 4 uA |
| brown-out tails | two bias units in series for each comparator, in the same array | near 0.47 uA a comparator, so both comparators draw 1.3 to 1.5 uA (the drawn leaf's extraction in the CI run) and the no-load current stays under 50 uA |
| current limit | replica MLIMIT 0.5 / 0.5 um (1/2000 of the pass device) against five 5 / 1 um units on NB | limit between 7.5 and 25 mA at every corner; L = 1 um units track the bias unit over the corners, and the replica keeps the pass device's length |
| pass device | 1000 / 0.5 um, 50 fingers | 5 mA at ss, 4.5 V and 125 C with VSG 1.12 V; gm 1.53 mS at 0.11 mA |
| Miller capacitor | 23 cap_mim_m3_1 units of 30 x 30 um | 41.8 pF, from the sweep in `doc/notes/miller_sweep.md` |
| divider | 27 res_high_po_1p41 units, L = 28.5 um | 180 kohm, 10 uA |
| slope capacitor | one cap_mim_m3_1 unit of 30 x 30 um | 1/23 of the Miller capacitor, about 2 uA at 1 V/us |
| feed-forward mirrors | 2 / 2 um units, 1:1 then 1:23 into GATE; PMOS with a far drain at L = 4 um | 46.8 pF of feed-forward at tt, 1.12 times the Miller capacitance, and an input time constant of 0.48 us (0.45 to 0.80 us over the corners) |
| tail replica | 5 / 0.5 um (1/200 of the pass device), cascoded, mirrored 1:4 into TAIL | 83.7 uA of added tail at 5 mA and 0.77 uA at no load at tt (68.6 to 98.0 uA and 0.52 to 0.99 uA over the corners, the model bench's run under Model) |

The bias units are separate devices in the leaf `niprail_units`, so that the
array can place them about the IREF diode. Every ratio in `niprail_boost` is
made of repeated unit devices, because the kit bins its models by total width
and a wide device with many fingers does not carry its unit's current times the
finger count. The supervisor's bias detector is
four units rather than one, so it outruns the deglitch capacitor's current on a
1 V/us supply edge, and the deglitch capacitor is two 22.6 um MIM units. The
supervisor and control leaves are described in
`doc/notes/supervisor_control.md`, the review of the plan in
`doc/design_review.rst` and each failure met while designing in
`doc/failures.rst`.

## Set-up

You need a machine with the tools listed below. Two commands do everything:

```
make regulator     # builds the netlists, the layout and the model, then runs the whole regulator at the typical corner
.ci/run            # builds everything, runs the tests and signs off every configuration
```

`make regulator` prints the regulator bench's figures (settled error from 1.8 V,
peak VOUT, IREF pin current, tap voltages) on the extracted `niprail_open`.

`.ci/run` first runs `make regulator` in a fresh copy of the committed files,
with no build folder and an empty HOME, and stops if it fails. It then builds
the netlists, the gm/ID tables, the model and the layout, runs the capm.10
check (`make capm`) and `make test`, which ends with a line `N passed, N
failed`, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. It fails when the capm.10 check, a test or a configuration
fails. Set `CI_JOBS` to limit the cores that `signoff run` takes (all of them
by default). A whole `.ci/run` in a fresh clone with an empty HOME took 1907 s
on 8 cores on 2026-12-25, with "175 passed, 0 failed" from the tests, no
capm.10 edge, SIGNOFF OPEN for `signoff/niprail.toml` (the pending rows
`line_step_fast_peak` and `gate_oxide`, every one of the six planted faults
caught) and SIGNOFF PASS for `signoff/niprail_layout.toml` and
`signoff/niprail_brownout.toml`. `.ci/run` exits 0 on SIGNOFF OPEN, since
every failure is then on the pending list.

The kit is found under `PDK_ROOT` (default `/opt/pdk`) as `PDK` (default
`sky130A`). niprail is drawn and signed off on sky130A only, so every target
stops with a message naming the kit when `PDK` is anything else.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf from its xschem schematic into `build/netlist/` |
| `make layout` | runs the Magic scripts under `layout/` and writes the cells to `build/layout/` |
| `make picture` | renders the delivered cell to `doc/niprail_layout.png` |
| `make capm` | writes the GDS of the delivered cell and runs the capm.10 lines of the kit's full KLayout deck on it, and fails on any edge |
| `make lef` | writes the LEF abstract of the delivered cell, `build/layout/niprail.lef`, which the layout configuration checks |
| `make symbol` | types out the xschem symbol of `niprail`, `build/xschem/niprail.sym`, from the SPICE level's pin list |
| `make gmid` | writes the gm/ID tables, the pass-device sweep and the sizing report to `build/gmid/` |
| `make sim BENCH=loop CORNER=ss_hot` | runs one bench at one corner, after building what it loads |
| `make test` | runs the project's own tests |
| `make signoff` | runs `signoff run` on the three configurations |
| `make crossings` | runs the short benches at the crossing corners of `bench/crossings.toml`, outside CI (see `doc/notes/crossings.md`) |
| `make model` | compiles the Verilog-A model to `build/model/niprail.osdi` |
| `make fit` | runs the model bench at every corner, which writes the fitted parameters |
| `make sweep-regulation`, `make sweep-load-step` | the model's sweeps, outside CI, into `doc/sweeps/` |
| `make plots` | installs gnuplot from Debian if missing and draws the datasheet's model curves into `doc/plots/` |
| `make curves` | runs the loop, supply-rejection, brown-out and short benches at tt on the extraction and draws them, the first two beside the model's curves from `make plots` |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list |
| ngspice 45 | every simulation |
| xschem | the leaf schematics and their netlists |
| Magic 8.3 | the layout scripts, and the sign-off's extraction and DRC |
| netgen | the sign-off's LVS |
| KLayout | the sign-off's DRC, the capm.10 check and the layout picture |
| OpenVAF | compiles the Verilog-A model |
| gnuplot | the datasheet's curves (`make plots` installs it) |
| sky130A under `PDK_ROOT` | device models, symbols, device generators and rule decks |
| tclsh 8.6 with tcllib | scripts and tests |
| GNU make | the targets above |
| git | the fresh copy in which CI runs `make regulator` |

`.ci/run` installs tcl, tcllib, make, rsync, git and KLayout from Debian where
they are missing. It stops with an error when ngspice, xschem, Magic, netgen,
OpenVAF, signoff or the kit is absent, since the project relies on the builds that this
machine carries and no package registry serves them in those versions.

## Pins

| Pin | Direction | Level | Layer | Side | Function |
|---|---|---|---|---|---|
| VCC | supply | 4.5 to 5.5 V | metal 4 | inside | pad supply, also the logic level of EN and SEL |
| VSS | ground | 0 V | metal 2 | bottom | |
| VOUT | output | 1.8 V | metal 4 | inside | regulated rail, 0.1 to 5 mA; at no load the margins are lower (see Results) |
| VREF | input | 1.2 V | metal 2 | bottom | reference from the bandgap, a gate input |
| IREF | input | 1 uA | metal 2 | bottom | reference current, sunk by the bias mirror |
| EN | input | VCC logic | metal 2 | bottom | high enables; low opens every branch and discharges VOUT |
| SEL_A, SEL_B | input | VCC logic | metal 2 | bottom | connect TAP_A and TAP_B to their pins while the regulator is enabled |
| TAP_A, TAP_B | output | below 1.35 V | metal 2 | bottom | VOUT times 19/27 and 20/27, pulled to VSS when deselected |
| BO_A | output | VCC logic | metal 2 | bottom | high while VOUT is below 1.705 V (falling threshold), while disabled and while the supervisor holds the regulator off |
| BO_B | output | VCC logic | metal 2 | bottom | the same at 1.62 V |

Layers and sides are read from the LEF abstract that `make lef` writes, and the datasheet gives the pins' places.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, the scripts that type out the regular ones and the symbol, and the netlisting script |
| `spice/` | the hand-written level above the leaves (`niprail`, `niprail_open`, the straps) |
| `layout/` | the Magic Tcl scripts of the leaves, the assembly and the delivered cell, and the build check |
| `bench/` | the ngspice benches that signoff runs, the bench sources and the crossing corners |
| `bench/unit/` | short benches of single leaves |
| `gmid/` | gm/ID characterisation and sizing |
| `signoff/` | the three configurations (the regulator, the delivered cell and the brown-out leaf), the copied locked limits and the pending list |
| `scripts/` | the results table, the crossing run, the capm.10 check, the layout picture and the datasheet's plots and extracted curves |
| `doc/` | the datasheet, design review, design failures, design notes, the model's sweep tables and the plots |
| `doc/attempts/` | the recorded attempts behind a row that stays missed |
| `model/` | the Verilog-A model, its fit bench and its sweeps |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |

## Open items

Everything not yet met or built is listed in `signoff/pending`, which CI
prints, and `signoff run signoff/niprail.toml` ends in SIGNOFF OPEN because of
the two design rows there. The other rows are the project's own.

The own row `line_step_fast_peak` is missed. In the CI run above (extracted),
with 1 us supply edges at 0.1 mA, where the pass device is in weak inversion,
VOUT peaks at 1.97 to 2.07 V over the corners against 1.95 V, because the
supply-slope feed-forward's input, at its small rest current, has a time
constant of 0.45 to 0.80 us over the corners (the model bench's fit). Three
attempts are recorded in `doc/attempts/` and summed up in `doc/failures.rst`.
The stretch rows `line_step_fast_low` and `line_step_fast_high` are missed for
the same reason (1.570 to 2.065 V at 0.1 mA, 1.662 to 1.939 V at 5 mA). signoff
gates nothing on a stretch row, so both stand in `signoff/pending` under keys
of the project's own. With 10 us edges VOUT stays within 1.767 to 1.842 V.

The own row `gate_oxide` is missed too, by 2 to 105 mV over the corners in the
same run, for the reasons given under Results. Its three attempts are recorded
in `doc/attempts/` (`gate_oxide_gear.md`, `gate_oxide_stack.md` and
`gate_oxide_bias_switch.md`). The stress bench does not toggle SEL_A or
SEL_B, whose edges put more than 5.5 V across an inverter's gate even at
VCC = 5.0 V (see Results).

The current limit's spread under mismatch is wider than over the corners. A
30-sample run of the short bench on the extracted layout, made while the limit
was designed, gave 9.8 to 17.7 mA at ss_cold, so the 7.5 mA floor lies about
three sigma below the mean there. The rows on the short hold the corners only.

The next row in the pending list, `capm10`, is a gap in the sign-off command: its DRC
decks do not check rule capm.10, so `make capm` runs the kit's own capm.10
lines on the drawn cell in CI, and finds no edge. The area goal of 0.05 mm2
is missed as described under Layout, within the own row of 67 500 um2, and
stands in `signoff/pending` as `area_goal`.
