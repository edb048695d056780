# niprail: 1.8 V low-dropout regulator for SKY130

niprail turns a 4.5 to 5.5 V pad supply into a 1.8 V rail for a digital core of up to 5 mA with 200 pF of its own capacitance. You place it beside the core, feed it the bandgap's 1.2 V reference and a 1 uA reference current, and tie its enable to your power sequencer. It runs from -55 to 125 C junction, draws 43 to 49 uA at no load, and holds its output within 1.71 to 1.89 V over load, supply, temperature and untrimmed mismatch at the typical, slow and fast process corners. A supply-slope feed-forward keeps the rail steady through fast edges of the pad supply, a current limit holds a shorted output at 12.5 to 16 mA, and two brown-out flags report a rail below 1.705 V or 1.62 V. It is built from the kit's 5 V thick-oxide devices (g5v0d10v5), a poly-resistor divider and MIM capacitors, and is delivered as the Magic cell `niprail`.

## Block diagram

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
An NMOS-input five-transistor amplifier compares 2/3 of VOUT with VREF and drives the gate of a 1000 um PMOS pass device. A 41.8 pF Miller capacitor from the gate to VOUT sets the dominant pole. A bias mirror scales IREF into the 16 uA amplifier tail and a 13 uA bleed that keeps the pass device conducting at no load. A supervisor holds the gate up and VOUT discharged until VCC has passed 3.6 V and IREF flows, and a release clamp sinks VOUT when a load release drives it above its setpoint. The divider senses VOUT at the pin and brings out two monitor taps. A 2 pF capacitor from VCC feeds a class-AB mirror that sources or sinks 23 times its current into the gate, so the gate follows a supply edge without the amplifier supplying the Miller current, and a 1/200 replica of the pass device adds about 1/50 of the load current to the amplifier's tail. A second, 1/2000 replica pulls the gate up once the pass current passes 11 to 15 mA. Two comparators compare the divider's internal taps with VREF and drive the flags BO_A and BO_B.

## Pins

| Pin | Direction | Level | Layer | Side | Function |
|---|---|---|---|---|---|
| VCC | supply | 4.5 to 5.5 V | metal 4 | inside | pad supply, also the logic level of EN and SEL_A, SEL_B |
| VSS | ground | 0 V | metal 2 | bottom | substrate and return |
| VOUT | output | 1.8 V | metal 4 | inside | regulated rail, 0.1 to 5 mA, with at least 200 pF on it |
| VREF | input | 1.2 V | metal 2 | bottom | bandgap reference, a gate input |
| IREF | input | 1 uA | metal 2 | bottom | reference current, sunk by the bias mirror's diode |
| EN | input | VCC logic | metal 2 | bottom | high enables; low opens every branch and discharges VOUT |
| SEL_A, SEL_B | input | VCC logic | metal 2 | bottom | connect TAP_A and TAP_B to the divider while the regulator is enabled |
| TAP_A, TAP_B | output | below 1.35 V | metal 2 | bottom | VOUT times 19/27 and 20/27, pulled to VSS when deselected |
| BO_A | output | VCC logic | metal 2 | bottom | high while VOUT is below 1.705 V (falling threshold), while EN is low and while the supervisor holds the regulator off |
| BO_B | output | VCC logic | metal 2 | bottom | the same at 1.62 V |

Layers and sides are those of the LEF abstract that `make lef` writes (`build/layout/niprail.lef`). The cell measures 411.94 by 160.75 um. The metal-2 pins VSS to TAP_B meet the bottom edge side by side between x = 262.6 and 278.1 um, and BO_A and BO_B at x = 166.25 and 166.95 um. VCC and VOUT are 10 um squares of metal 4 at the ends of the two supply straps, centred at (282.6, 135.75) and (261.6, 123.75) um. The LEF obstructs the metal 4 around them and no metal 5, so you reach them from metal 5. `make symbol` writes an xschem symbol with these pins (`build/xschem/niprail.sym`).

## Absolute maximum ratings

Stress beyond these values was not simulated, and the design assumes none.

| Parameter | Min | Max | Unit | Reason |
|---|---|---|---|---|
| VCC to VSS | -0.3 | 5.5 | V | every gate of the cell can see VCC across its g5v0d10v5 oxide, and a select edge more |
| VOUT to VSS | -0.3 | 1.95 | V | rating of the core's 1.8 V devices on the rail |
| EN, SEL_A, SEL_B, VREF, IREF | -0.3 | VCC + 0.3 | V | junctions to VSS and to the VCC wells |
| TAP_A, TAP_B | -0.3 | 1.95 | V | tied to the divider through the tap switches |
| BO_A, BO_B | -0.3 | VCC + 0.3 | V | CMOS outputs on VCC |
| Junction temperature | -55 | 125 | C | simulated range |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VCC | 4.5 | 5.0 | 5.5 | V |
| Junction temperature | -55 | 27 | 125 | C |
| Reference VREF | | 1.2 | | V |
| Reference current IREF (source compliance up to VCC) | 0.97 | 1.0 | 1.03 | uA |
| Load current | 0.1 | | 5 | mA |
| Load capacitance, 0.1 to 5 mA | 50 | 200 | 680 | pF |
| Load capacitance, no load | 50 | 200 | 220 | pF |
| Supply ramp to VCC | | 100 | | us |
| Tap load, each | | 0.5 | | pF |
| Flag load, BO_A and BO_B each | | 0.5 | | pF |

The load-capacitance limits are where the loop bench on the extracted layout still gives at least 45 deg of phase margin and 10 dB of gain margin at 0.1 mA, and 30 deg of phase margin at no load, at tt, ss_cold and ff_hot (`signoff sim signoff/niprail.toml loop --corner ss_cold --at iload=0,100u --at cload=220p,330p,680p` and `--corner tt,ff_hot --at iload=0,100u --at cload=220p,680p` on 2026-12-25, on the design with the brown-out comparators and the 13 uA bleed, and 200 pF from the CI run). At 680 pF the phase margin at 0.1 mA is 47.5 deg at ss_cold, 48.0 deg at tt and 47.7 deg at ff_hot, with at least 14.5 dB of gain margin. At no load it is 35.0 to 36.1 deg at 220 pF and 28.9 deg at 330 pF (ss_cold), and the gain margin at no load is 9.0 to 11.0 dB at 220 and 330 pF. An earlier run on the design before the comparators, with a 15 uA bleed, gave 74.5 and 58.1 deg at 50 pF (ss_cold); less capacitance raises both margins.

## Electrical characteristics

Every figure below is simulated, never measured on silicon. Unless a row says otherwise it comes from the extracted layout: `niprail_open` as drawn, with its extracted capacitance and the metal-4 straps, in the run of `signoff run signoff/niprail.toml` on 2026-12-25 that the README's results table comes from. Typ is the tt corner (5.0 V, 27 C); min and max are over the four sign-off corners tt, ss_cold (ss, 4.5 V, -55 C, passives high), ss_hot (ss, 4.5 V, 125 C, passives high) and ff_hot (ff, 5.5 V, 125 C, passives low), and for the mismatch rows over 30 fixed-seed samples at each corner. Offsets are untrimmed.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 0.1 to 5 mA, 4.5 to 5.5 V | 1.8005 | | 1.8099 | V | extracted |
| Output voltage, mismatch | 0.1 to 5 mA, 4.5 to 5.5 V, 30 samples a corner | 1.7946 | | 1.8269 | V | extracted |
| Line plus load regulation | 4.5 to 5.5 V, 0.1 to 5 mA | 2.68 | 4.44 | 7.68 | mV | extracted |
| Settled error in the whole-regulator run | start, selects, 5 mA steps, disable, re-enable | 1.39 | 3.44 | 9.92 | mV | extracted |
| Phase margin | 0.1 mA | 65.5 | 66.4 | 69.4 | deg | extracted |
| Phase margin | 5 mA | 60.7 | 63.9 | 67.7 | deg | extracted |
| Gain margin | 0.1 mA | 16.1 | 17.0 | 18.1 | dB | extracted |
| Gain margin | 5 mA | 20.9 | 21.2 | 22.9 | dB | extracted |
| Phase margin | no load | 36.2 | 36.8 | 38.1 | deg | extracted |
| Start-up to 95 %, EN tied to the supply | 100 us ramp from 0 V, 0.1 mA, timed from the start of the ramp | 78.3 | 87.1 | 98.1 | us | extracted |
| Start-up to 95 %, EN late | EN raised 50 us after the ramp, 5 mA, timed from EN | 10.7 | 12.6 | 14.8 | us | extracted |
| Start-up to 95 %, IREF late | IREF arrives 50 us after the ramp, EN tied, 0.1 mA, timed from the start of the ramp | 163.4 | 165.7 | 168.2 | us | extracted |
| Undershoot | 0.1 to 5 mA, 10 us edges, 200 pF | 28.5 | 38.1 | 57.9 | mV | extracted |
| Lowest VOUT on the load step | 0.1 to 5 mA, 10 us edges, 200 pF | 1.745 | 1.765 | 1.773 | V | extracted |
| Highest VOUT | whole-regulator run with the selects at 0.1 mA, start-up cases, load release | | | 1.874 | V | extracted |
| Quiescent current | no load, IREF included | 43.0 | 45.6 | 48.9 | uA | extracted |
| Supply current at full load, less the load | 5 mA, IREF included | 138.8 | 153.0 | 166.1 | uA | extracted |
| Shutdown current | EN low, VCC and IREF | 0.045 | 0.106 | 0.221 | uA | extracted |
| Supply rejection | 1 kHz, 5 mA | 43.8 | 54.9 | 66.9 | dB | extracted |
| Supply rejection | 100 kHz, 5 mA | 22.7 | 29.3 | 29.6 | dB | extracted |
| Output through supply steps | 4.5 to 5.5 V and back, 10 us edges, 0.1 and 5 mA | 1.767 | | 1.842 | V | extracted |
| Output through supply steps | 4.5 to 5.5 V and back, 1 us edges, 5 mA | 1.662 | | 1.939 | V | extracted |
| Output through supply steps | 4.5 to 5.5 V and back, 1 us edges, 0.1 mA | 1.570 | | 2.065 | V | extracted |
| Tap error, selected | against 19/27 and 20/27 of VOUT | 0.19 | 0.25 | 0.29 | mV | extracted |
| VOUT with IREF absent | EN tied to the supply ramp | 0.014 | 0.028 | 0.049 | V | extracted |
| Short-circuit current | 1 ohm from VOUT to VSS, settled | 12.5 | 14.9 | 16.0 | mA | extracted |
| Short-circuit current, first microsecond | 1 ohm applied in 10 ns at 1 mA | 160.7 | 163.4 | 165.7 | mA | extracted |
| Recovery after the short | into 1.71 to 1.89 V, from its removal | 1.22 | 1.50 | 1.99 | us | extracted |
| Highest VOUT after the short | | 1.8019 | 1.8021 | 1.8062 | V | extracted |
| BO_A falling threshold | at VOUT, VOUT falling at 0.5 mV/us | 1.7019 | 1.7023 | 1.7025 | V | extracted |
| BO_A falling threshold, mismatch | 30 samples a corner | 1.6952 | | 1.7089 | V | extracted |
| BO_A rising threshold | at VOUT, VOUT rising at 1 mV/us | 1.7243 | 1.7295 | 1.7369 | V | extracted |
| BO_B falling threshold | at VOUT, VOUT falling at 0.5 mV/us | 1.6169 | 1.6173 | 1.6174 | V | extracted |
| BO_B falling threshold, mismatch | 30 samples a corner | 1.6092 | | 1.6242 | V | extracted |
| BO_B rising threshold | at VOUT, VOUT rising at 1 mV/us | 1.6376 | 1.6429 | 1.6500 | V | extracted |
| Flag hysteresis | at VOUT, either flag | 20.2 | 25.5 | 35.0 | mV | extracted |
| Flag response | VOUT stepped 50 mV below the nominal threshold, to VCC/2 | 1.56 | 1.69 | 1.79 | us | extracted |
| Flags low after start-up | from VOUT entering 1.71 to 1.89 V | 0.64 | 0.75 | 1.05 | us | extracted |
| Brown-out supply current | both comparators, flags low | 1.30 | | 1.50 | uA | extracted leaf |
| Brown-out supply current | both comparators, flags high | 0.86 | | 1.00 | uA | extracted leaf |
| EN threshold | DC, SEL high, OK high | 2.09 | 2.35 | 2.65 | V | schematic |
| SEL_A, SEL_B threshold | DC, EN high | 1.81 | 2.00 | 2.22 | V | schematic |
| Supervisor rising threshold | slow VCC ramp, IREF present | 3.596 | 3.597 | 3.600 | V | schematic |
| Supervisor hysteresis | | 0.176 | 0.247 | 0.332 | V | schematic |

The brown-out supply currents come from `signoff run signoff/niprail_brownout.toml` on the drawn leaf's own extraction (`bench/brownout_leaf.sp`, the pair tails drawn as in the unit row), since the regulator's extraction cannot separate them; the other brown-out rows come from the regulator. The EN and select thresholds come from `tclsh bench/unit/sweep.tcl bench/unit/inputs.sp` at tt (5.0 V, 27 C), ss at 4.5 V and ff at 5.5 V, each at -55 and 125 C, on 2026-12-25; the minimum is ss, -55 C, 4.5 V and the maximum ff, 125 C, 5.5 V. The static CMOS inputs have no hysteresis. The supervisor rows come from `tclsh bench/unit/sweep.tcl bench/unit/supervisor.sp` at 5.0 V over tt, ss and ff at -55, 27 and 125 C (see the design note on the supervisor). The model's agreement with the extracted transistors is given in the README's results table.

The output with 1 us supply edges at 0.1 mA misses the 1.71 to 1.89 V window and the 1.95 V rating, and with 1 us edges at 5 mA it misses the window by up to 48 mV at ss_hot. See Supply steps under Integration.

## Typical curves

The first two curves come from the extracted layout at tt, beside the Verilog-A model fitted at tt, drawn by `make curves` (`scripts/curves.tcl`) from the same loop and supply-rejection benches that the table uses: both taps loaded with 0.5 pF and selected, the loop broken at the amplifier's feedback gate. The model's tap pins carry its loop break, so its curves are for both taps deselected and without their 0.5 pF loads, the state in which the model bench compares the model with the transistors. The selected taps and their loads sit next to FB in the divider and cost the transistors about 5 deg at 0.1 mA and 15 deg at 5 mA, where the adaptive tail has raised the crossover past 1 MHz. At tt the model reads 72.5 and 80.7 deg (`make plots`), the extracted layout 71.7 and 79.2 deg with the taps deselected (the model bench's own decks) and 66.4 and 63.9 deg with both taps selected (the loop bench).

![Loop gain, extracted and model](plots/loop_gain_extracted.png)

![Supply rejection, extracted and model](plots/supply_rejection_extracted.png)

The next two curves come from the extracted layout at tt alone, from the `brownout` and `short` benches of the same `make curves` run. The first has both flags against VOUT while a sink on VOUT, in the current limit, carries it down through both thresholds at 0.5 mV/us and back up at 1 mV/us, so each flag traces its hysteresis. The second has the current into a 1 ohm short applied at 300 us and removed at 400 us, with 1 mA of load, and VOUT on the right axis. The current's first 20 to 30 ns, up to 163 mA, lie above the plot.

![Brown-out flags against VOUT, extracted](plots/brownout_flags_extracted.png)

![Short current and VOUT, extracted](plots/short_current_extracted.png)

The other curves come from the model alone, fitted at tt, made by `make plots` (`scripts/plots.tcl`), not from the transistors. The model agrees with the extracted transistors on the output at 5 mA, the phase margins, the quiescent current and the start-up time within the rows of the model bench in the README. Its start-up plot has EN tied to the 100 us supply ramp and IREF present from the start, the case that the table gives first, and it reaches 95 % about 8 % earlier than the transistors, because the model's enable leaves out the supervisor's own delays.

![Output against load](plots/output_load.png)

![Loop gain and phase](plots/loop_gain.png)

![Supply rejection](plots/supply_rejection.png)

![Start-up](plots/startup.png)

![Load step](plots/load_step.png)

![Output against temperature](plots/output_temperature.png)

The full temperature-by-supply regulation sweep, the load-step sweep and the 1 us supply-edge sweep on the model at each corner's fit are in `doc/sweeps/regulation.md`, `doc/sweeps/load_step.md` and `doc/sweeps/line_step.md` (`make sweep-regulation`, `make sweep-load-step`). With the specification's 10 us load edges every corner's fit meets 150 mV of undershoot and the 1.95 V peak.

## Layout

![niprail layout](niprail_layout.png)

The delivered cell measures 411.9 by 160.8 um (66 254 um2, the `niprail.area_um2` figure of the sign-off), within the 0.35 um block's 67 500 um2. The Miller array is the square on the west. East of it the other leaves stand in a column two leaves wide about one wiring channel: control, supervisor and bias units on the channel's west side, amplifier, divider and pass device on its east side, and the bias switches and the boost leaf beyond them. The brown-out leaf fills the corner between the Miller array and the control leaf. Nothing below metal 2 lies under a MIM plate. VCC and VOUT are labelled on metal 4 at the ends of the two supply straps over the channel, the other pins on metal 2 at the bottom edge, BO_A and BO_B below the brown-out leaf. The picture is rendered by `make picture` from the cell that `make layout` builds.

## Integration

**References.** Feed VREF from the bandgap; it drives only gates, so a source impedance of 10 kohm is fine. IREF must source 1 uA within 3 % with compliance up to VCC. The characteristics above were simulated with a cascoded PMOS mirror on VCC of several hundred megohms of output resistance; a resistor from VCC is not a current source here and raises the tail current with VCC.

**Enable sequencing.** You can tie EN to VCC. The supervisor keeps the pass device off and VOUT discharged until VCC exceeds about 3.6 V (falling threshold 0.18 to 0.33 V lower) and IREF flows, so every start is the soft start set by the tail current and the Miller capacitor, with no overshoot above the 1.95 V rating of the core's devices. If IREF arrives late, the regulator reaches 95 % about 15 us after it. Driving EN low discharges VOUT before the gate pull-up turns the pass device off, and draws under 0.25 uA, most of it in the supervisor's supply divider, which stays on. EN and the selects switch near half of VCC (2.1 to 2.7 V over the corners).

**Supply steps.** The gate of the pass device must follow VCC for the pass current to stay put, and the Miller capacitor ties that gate to VOUT, so a supply edge of 1 V/us asks for about 42 uA into the gate (41.8 pF times 1 V/us). The boost leaf supplies it: a 2 pF MIM unit from VCC drives a class-AB mirror that sources 23 times its current into the gate on a rising edge and sinks it on a falling one. The amplifier then corrects only the mismatch between the two capacitors, which track because both are MIM. The mirror rests at a fraction of a microamp, so its input has a time constant of 0.45 to 0.80 us over the corners (the model bench's fit of the leaf in the same run). Supply steps of 1 V inside 4.5 to 5.5 V with 10 us edges keep VOUT within 1.767 to 1.842 V at every corner. With 1 us edges VOUT stays within 1.662 to 1.939 V at 5 mA, but at 0.1 mA, where the pass device is in weak inversion, the feed-forward's delay lets it overshoot to 1.97 to 2.07 V and dip to 1.57 to 1.65 V (without the boost leaf the same edges gave 1.03 to 2.51 V). If your pad supply can step faster than about 0.2 V/us while the core draws little current, filter it in front of VCC. The supply rejection at 5 mA is at least 43.8 dB at 1 kHz and 22.7 dB at 100 kHz over the corners.

**Full load.** A 1/200 replica of the pass device adds about 1/50 of the load current to the amplifier's tail (69 to 98 uA at 5 mA over the corners, from the model bench's fit), which raises the loop's crossover at full load to 0.81 to 1.23 MHz (loop bench on the extracted layout at the four corners, `signoff sim -j 4 signoff/niprail.toml loop --corner tt,ss_cold,ss_hot,ff_hot --at iload=5m` on 2026-12-25) and its gain at 100 kHz. The supply current at 5 mA, less the load, is 139 to 166 uA over the corners.

**Monitor taps.** TAP_A reaches 1.2 V when VOUT falls to 1.705 V, and TAP_B when it falls to 1.62 V. The brown-out flags already compare them with VREF inside the cell, so you need the tap pins only to read the rail's level. Load each tap with no more than 0.5 pF: the taps sit near 35 kohm and their load adds a pole to the loop. A select edge shares the pin's load with the divider next to FB, and VOUT rises for a fraction of a microsecond by an amount that grows with the load. At 5 mA one select lifts VOUT above 1.89 V, and both selects raised together lift it above the 1.95 V rating (runs of the extracted regulator with 100 ns select edges, recorded as E1 in the design review), so change SEL_A and SEL_B while the core draws little current.

**Brown-out flags.** Two NMOS-input comparators compare the divider's internal taps with VREF. BO_A rises when VOUT falls below 1.702 V and BO_B below 1.617 V (1.695 to 1.709 V and 1.609 to 1.624 V with mismatch), and each falls again 20 to 35 mV higher. A flag rises 1.6 to 1.8 us after VOUT steps 50 mV below its threshold: each comparator's decision must last about 0.5 us before its flag rises, so a tap select, which pulls the taps down by several hundred millivolts for tens of nanoseconds, raises no flag. A flag falls as soon as VOUT is back above its rising threshold. Both flags are high while EN is low, while the supervisor holds the regulator off, and through the start-up until VOUT has entered the window, and they fall within about 1 us of that. BO_A sits at the window's lower edge, so it also reports the dips of a load step that come close to it. On the specification's 0.1 to 5 mA step the lowest VOUT is 1.745 V at ss_hot, 36 mV above BO_A's highest falling threshold (1.709 V, with mismatch), and neither flag rose at any corner. BO_B, 85 mV lower, is the flag to use for a reset. The flags are static CMOS outputs on VCC; a 0.5 pF load was simulated. The comparators draw 1.3 to 1.5 uA, and less while flagging.

**Short circuit.** A second replica of the pass device, 1/2000 of its width, carries a copy of the pass current against five bias units. Above 11 to 15 mA its excess is mirrored into the gate through the feed-forward's rising mirror, about 0.13 times the pass current's excess at tt (single-device sweeps at VSD near 5 V, in the design note on the current limit), so a 1 ohm short from VOUT to VSS settles at 12.5 to 16.0 mA with no ringing. For the first 20 to 30 ns of a hard short the Miller capacitor pulls the gate down and the current reaches 161 to 166 mA before the limit takes hold. When the short is removed, VOUT is back in the window within 2 us and peaks at 1.806 V at most, because the gate never fell to VSS. The limit stays idle on the start-up's inrush and on the 5 mA load step. Under mismatch the limit spreads more than over the corners: a 30-sample mismatch run of the short bench on the extracted layout, made while the limit was designed on 2026-12-25, gave 9.8 to 17.7 mA at ss_cold (a sigma of 1.8 mA) and 13.5 to 20.3 mA at ff_hot, so the 7.5 mA floor lies about three sigma below the mean at ss_cold. The replica's small area causes most of it. The limit is set for the typical, slow and fast corners. With fast NMOS and slow PMOS devices at -55 C it falls below 5 mA, and the output leaves its window before full load (runs of the extracted regulator at the kit's fs corner, recorded as E1 in the design review).

**Light and no load.** The loop is stable down to no load, with 36.2 to 38.1 deg of phase margin there. The 13 uA bleed keeps the pass device conducting. Keep the load capacitance within the limits under Operating conditions, because the no-load margin falls as the capacitance grows. Magic's extraction adds about 1.9 pF across the Miller array (79 fF a unit, where the MIM plate shields the metal-4 to metal-3 overlap that it counts). In the design review's loop-bench run on the extracted netlist of the earlier two-column layout, removing it lowered the no-load margin at ss_cold from 40.27 to 39.37 deg, so the extracted no-load margins read about 0.9 deg high.

## Porting note

niprail ports the Miller-compensated LDO of a 0.35 um eSIM platform (LDO regulator for a secure eSIM platform, sections Sizing, Stability and Layout, translated from the bilingual English and French original) to SKY130. The loop, the specification and the blocks are the same. What changed follows from the kit's devices and from rows that the original did not carry.

| Item | 0.35 um design | niprail on SKY130 | Why |
|---|---|---|---|
| Devices | 5 V transistors of the 0.35 um process | g5v0d10v5 thick-oxide NMOS and PMOS everywhere | VCC reaches 5.5 V and every gate, including the logic, runs from VCC before the 1.8 V rail exists |
| Junction range | -55 to 95 C | -55 to 125 C | the specification's range |
| Pair sizing | gm = 250 uS at gm/ID = 15 /V, 16.7 uA a side | gm/ID 18 at 8 uA a side (144 uS at tt, 27 C), W = 70 um, L = 2 um, 8 fingers a side | redone on the kit's gm/ID tables (`make gmid`); the lower gm with a larger Cc keeps the unity-gain frequency near 0.3 MHz |
| Tail | about 33 uA (16.7 uA a branch) | 16 uA, 16 units of 13 / 4 um | half the current; 16 uA still slews the gate at 0.4 V/us into the larger Cc |
| Pass device width | 42 um at L = 0.5 um, sized for 5 mA at ss, 4.5 V, 125 C | 1000 um at L = 0.5 um, 50 fingers of 20 um | on SKY130 453 um already carries 5 mA at VSG = 1.3 V at ss and 125 C; 1000 um brings it near weak inversion at light load, where the second pole and the load step bind, with VSG = 1.117 V at 5 mA |
| Compensation capacitor | 38.5 pF for 45 deg, gain margin 18.5 dB | 41.8 pF, 23 MIM units of 30 x 30 um | set by the no-load case: 36.2 deg at no load, 65.5 deg and 16.1 dB at 0.1 mA, at the worst corner |
| Minimum pass current | divider only | divider 10 uA and a 13 uA bleed | with the divider's 10 uA alone the plan's review estimated 12 to 20 deg at no load |
| Start-up | enable switches only | supervisor with a VCC threshold and a bias detector, release clamp | EN tied to the supply overshot near 2.0 V, and a late IREF let VOUT follow VCC |
| Divider | poly resistors | 27 res_high_po_1p41 units in common centroid | the plan's review estimated 3 mV of ratio error at 3 sigma, against 13 mV with narrow units |
| Supply edges | not treated | supply-slope feed-forward into the gate and a load-adaptive tail | the pad supply is noisy, and a 1 us edge moved VOUT from 1.03 to 2.51 V without them |
| Output | 1.817 V in the top-level run | 1.8005 to 1.8099 V over corners, 1.7946 to 1.8269 V with mismatch | extracted layout, see above |
| Area | 300 x 225 um, 0.0675 mm2 | 411.9 x 160.8 um, 0.0663 mm2 | a column beside the Miller array, as in the 0.35 um block; the 41.8 pF capacitor alone takes 0.026 mm2 at 2 fF/um2 |

The gm/ID tables and the pass-device sweep behind these sizes are written by `make gmid`; the Miller sweep is recorded in the design note on the Miller capacitor.
