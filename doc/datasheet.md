# niprail: 1.8 V low-dropout regulator for SKY130

niprail turns a 4.5 to 5.5 V pad supply into a 1.8 V rail for a digital core of up to 5 mA with 200 pF of its own capacitance. You place it beside the core, feed it the bandgap's 1.2 V reference and a 1 uA reference current, and tie its enable to your power sequencer. It runs from -55 to 125 C junction, draws 45 uA at no load, and holds its output within 1.71 to 1.89 V over load, supply, process, temperature and untrimmed mismatch. It is built from the kit's 5 V thick-oxide devices (g5v0d10v5), a poly-resistor divider and MIM capacitors, and is delivered as the Magic cell `niprail`.

## Block diagram

```
 VCC ──────┬───────────────┬────────────────────────┐
           │               │                        │
 IREF ─►[bias]──tail──►┌───┴──────┐   gate  ┌───────┴──────┐
           │     VREF ►│(−) amp (+)├───┬───►│ pass PMOS,    │
 EN ──►[supervisor]    └─────▲────┘   │     │ release clamp │
        [control] EN_H,EN_B  │FB     ═╪═ Cc └───────┬──────┘
 SEL_A,B   │                 │        └─────────────┤ VOUT ─► core (0.1 to 5 mA, 200 pF)
           │                 │  ┌───────────────────┤
 TAP_A ◄───┴── tap switches ◄┼──┤ divider, 27 units │
 TAP_B ◄─────────────────────┼──┤ TAP 19/27, 20/27  │
                             └──┤ FB 18/27, bleed   │
                                └────── VSS ────────┘
```

An NMOS-input five-transistor amplifier compares 2/3 of VOUT with VREF and drives the gate of a 1000 um PMOS pass device. A 41.8 pF Miller capacitor from the gate to VOUT sets the dominant pole. A bias mirror scales IREF into the 16 uA amplifier tail and a 15 uA bleed that keeps the pass device conducting at no load. A supervisor holds the gate up and VOUT discharged until VCC has passed 3.6 V and IREF flows, and a release clamp sinks VOUT when a load release drives it above its setpoint. The divider senses VOUT at the pin and brings out two monitor taps.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 4.5 to 5.5 V | pad supply, also the logic level of EN and SEL_A, SEL_B |
| VSS | ground | 0 V | substrate and return |
| VOUT | output | 1.8 V | regulated rail, 0.1 to 5 mA, with at least 200 pF on it |
| VREF | input | 1.2 V | bandgap reference, a gate input |
| IREF | input | 1 uA | reference current, sunk by the bias mirror's diode |
| EN | input | VCC logic | high enables; low opens every branch and discharges VOUT |
| SEL_A, SEL_B | input | VCC logic | connect TAP_A and TAP_B to the divider while the regulator is enabled |
| TAP_A, TAP_B | output | below 1.35 V | VOUT times 19/27 and 20/27, pulled to VSS when deselected |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VCC | 4.5 | 5.0 | 5.5 | V |
| Junction temperature | -55 | 27 | 125 | C |
| Reference VREF | | 1.2 | | V |
| Reference current IREF (source compliance up to VCC) | 0.97 | 1.0 | 1.03 | uA |
| Load current | 0.1 | | 5 | mA |
| Load capacitance | 200 | | | pF |
| Supply ramp to VCC | | 100 | | us |
| Tap load, each | | 0.5 | | pF |

## Electrical characteristics

Every figure below is simulated, never measured on silicon. Unless a row says otherwise it comes from the extracted layout: `niprail_open` as drawn, with its extracted capacitance and the metal-4 straps, in the run of `signoff run signoff/niprail.toml` on 2026-12-25 that the README's results table comes from. Typ is the tt corner (5.0 V, 27 C); min and max are over the four sign-off corners tt, ss_cold (ss, 4.5 V, -55 C, passives high), ss_hot (ss, 4.5 V, 125 C, passives high) and ff_hot (ff, 5.5 V, 125 C, passives low), and for the mismatch rows over 30 fixed-seed samples at each corner. Offsets are untrimmed.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 0.1 to 5 mA, 4.5 to 5.5 V | 1.7996 | | 1.8037 | V | extracted |
| Output voltage, mismatch | 0.1 to 5 mA, 4.5 to 5.5 V, 30 samples a corner | 1.7961 | | 1.8064 | V | extracted |
| Line plus load regulation | 4.5 to 5.5 V, 0.1 to 5 mA | 1.32 | 2.25 | 4.06 | mV | extracted |
| Settled error in the whole-regulator run | start, selects, 5 mA steps, disable, re-enable | 0.31 | 1.04 | 3.75 | mV | extracted |
| Phase margin | 0.1 mA | 69.6 | 70.9 | 73.5 | deg | extracted |
| Phase margin | 5 mA | 80.8 | 82.6 | 83.8 | deg | extracted |
| Gain margin | 0.1 mA | 17.9 | 18.8 | 20.0 | dB | extracted |
| Gain margin | 5 mA | 31.2 | 32.3 | 35.1 | dB | extracted |
| Phase margin | no load | 40.3 | 40.8 | 42.0 | deg | extracted |
| Start-up to 95 % | 100 us supply ramp; worst of EN tied, EN late and IREF late | 164.6 | 166.6 | 169.1 | us | extracted |
| Undershoot | 0.1 to 5 mA, 10 us edges, 200 pF | 31.2 | 41.9 | 64.0 | mV | extracted |
| Highest VOUT | whole-regulator run, start-up cases, load release | | | 1.886 | V | extracted |
| Quiescent current | no load, IREF included | | 44.92 | | uA | extracted |
| Quiescent current | no load, IREF included | | 44.90 | | uA | schematic |
| Shutdown current | EN low, VCC and IREF | 0.0005 | 0.0010 | 0.038 | uA | extracted |
| Supply rejection | 1 kHz, 5 mA | 47.2 | 50.4 | 51.9 | dB | extracted |
| Supply rejection | 100 kHz, 5 mA | 7.9 | 10.8 | 12.1 | dB | extracted |
| Output through supply steps | 4.5 to 5.5 V and back, 10 us edges, 0.1 and 5 mA | 1.728 | | 1.873 | V | extracted |
| Output through supply steps | 4.5 to 5.5 V and back, 1 us edges | 1.028 | | 2.512 | V | extracted |
| Tap error, selected | against 19/27 and 20/27 of VOUT | 0.19 | 0.25 | 0.29 | mV | extracted |
| VOUT with IREF absent | EN tied to the supply ramp | 0.024 | 0.037 | 0.066 | V | extracted |
| Supervisor rising threshold | slow VCC ramp, IREF present | 3.596 | 3.597 | 3.600 | V | schematic |
| Supervisor hysteresis | | 0.176 | 0.247 | 0.332 | V | schematic |
| Model output error | 5 mA, against the extracted transistors | 0.005 | 0.005 | 1.51 | mV | model |

The supervisor rows come from `tclsh bench/unit/sweep.tcl bench/unit/supervisor.sp` at 5.0 V over tt, ss and ff at -55, 27 and 125 C on 2026-12-25 (see the design note on the supervisor). The 100 kHz rejection and the 1 us supply steps are stretch rows that the design misses: the loop gain at 100 kHz is near 10 dB, and the gate follows a fast VCC edge through the Miller capacitor.

## Typical curves

Every curve in this section comes from the Verilog-A model with the parameters fitted at tt, made by `make plots` (`scripts/plots.tcl`), not from the transistors. The model agrees with the extracted transistors within 1.6 mV on the output at 5 mA, 2 deg on the phase margins, 15 % on the quiescent current and 10 % on the start-up time at every corner (see the rows of the model bench in the README).

![Output against load](plots/output_load.png)

![Loop gain and phase](plots/loop_gain.png)

![Supply rejection](plots/supply_rejection.png)

![Start-up](plots/startup.png)

![Load step](plots/load_step.png)

![Output against temperature](plots/output_temperature.png)

The full temperature-by-supply regulation sweep and the load-step sweep on the model at each corner's fit are in `doc/sweeps/regulation.md` and `doc/sweeps/load_step.md` (`make sweep-regulation`, `make sweep-load-step`). With the specification's 10 us edges every corner's fit meets 150 mV of undershoot and the 1.95 V peak. With 1 us edges the fits of tt, ss_hot and ff_hot miss them (up to 202 mV and 2.06 V at ss_hot), because the tail current slews the gate too slowly.

## Layout

![niprail layout](niprail_layout.png)

The delivered cell measures 335.6 by 262.2 um (0.088 mm2, the `niprail.area_um2` figure of the sign-off). The Miller array is the square on the left. The pass device sits at the top right with the divider, the amplifier, the interleaved bias units and the bias switches below it, and the supervisor and control logic below the Miller array. Every pin is labelled in the top cell: VCC and VOUT on metal 4 at the lower ends of the two supply straps over the wiring channel, the other pins on metal 2 at the bottom edge. The picture is rendered by `make picture` from the cell that `make layout` builds.

## Integration

**References.** Feed VREF from the bandgap; it drives only gates, so a source impedance of 10 kohm is fine. IREF must source 1 uA within 3 % with compliance up to VCC. The characteristics above were simulated with a cascoded PMOS mirror on VCC of several hundred megohms of output resistance; a resistor from VCC is not a current source here and raises the tail current with VCC.

**Enable sequencing.** You can tie EN to VCC. The supervisor keeps the pass device off and VOUT discharged until VCC exceeds about 3.6 V (falling threshold 0.18 to 0.33 V lower) and IREF flows, so every start is the soft start set by the tail current and the Miller capacitor, with no overshoot above the 1.95 V rating of the core's devices. If IREF arrives late, the regulator starts about 5 us after it. Driving EN low discharges VOUT before the gate pull-up turns the pass device off, and draws under 0.04 uA.

**Supply steps.** Supply steps of 1 V inside 4.5 to 5.5 V with edges of 10 us or slower keep VOUT inside 1.71 to 1.89 V. Faster edges move VOUT by roughly 1.5 Cc dVCC/dt / gm1: with 1 us edges VOUT swings from 1.03 to 2.51 V. If your pad supply can step that fast, filter it in front of VCC.

**Monitor taps.** TAP_A reaches 1.2 V when VOUT falls to 1.705 V, and TAP_B when it falls to 1.62 V, so a comparator against VREF on each tap makes a two-level brown-out detector. Load each tap with no more than a comparator input and its wiring (0.5 pF): the taps sit near 35 kohm and their load adds a pole to the loop.

**Light and no load.** The loop is stable down to no load, but the phase margin falls below 45 deg under about 5 uA of load (40.3 to 42.0 deg and 10.3 to 11.7 dB of gain margin at no load). The 15 uA bleed keeps the pass device conducting; keep at least the 200 pF on VOUT.

## Porting note

niprail ports the Miller-compensated LDO of a 0.35 um eSIM platform (LDO regulator for a secure eSIM platform, sections Sizing, Stability and Layout, translated from the bilingual English and French original) to SKY130. The loop, the specification and the blocks are the same. What changed follows from the kit's devices and from rows that the original did not carry.

| Item | 0.35 um design | niprail on SKY130 | Why |
|---|---|---|---|
| Devices | 5 V transistors of the 0.35 um process | g5v0d10v5 thick-oxide NMOS and PMOS everywhere | VCC reaches 5.5 V and every gate, including the logic, runs from VCC before the 1.8 V rail exists |
| Junction range | -55 to 95 C | -55 to 125 C | the specification's range |
| Pair sizing | gm = 250 uS at gm/ID = 15 /V, 16.7 uA a side | gm/ID 18 at 8 uA a side (144 uS at tt, 27 C), W = 70 um, L = 2 um, 8 fingers a side | redone on the kit's gm/ID tables (`make gmid`); the lower gm with a larger Cc keeps the unity-gain frequency near 0.3 MHz |
| Tail | about 33 uA (16.7 uA a branch) | 16 uA, 16 units of 13 / 4 um | half the current; 16 uA still slews the gate at 0.4 V/us into the larger Cc |
| Pass device width | 42 um at L = 0.5 um, sized for 5 mA at ss, 4.5 V, 125 C | 1000 um at L = 0.5 um, 50 fingers of 20 um | on SKY130 453 um already carries 5 mA at VSG = 1.3 V at ss and 125 C; 1000 um brings it near weak inversion at light load, where the second pole and the load step bind, with VSG = 1.117 V at 5 mA |
| Compensation capacitor | 38.5 pF for 45 deg, gain margin 18.5 dB | 41.8 pF, 23 MIM units of 30 x 30 um | set by the no-load case: 10.3 dB of gain margin and 40.3 deg at no load, 69.6 deg and 17.9 dB at 0.1 mA, at the worst corner |
| Minimum pass current | divider only | divider 10 uA and a 15 uA bleed | with the divider's 10 uA alone the plan's review estimated 12 to 20 deg at no load |
| Start-up | enable switches only | supervisor with a VCC threshold and a bias detector, release clamp | EN tied to the supply overshot near 2.0 V, and a late IREF let VOUT follow VCC |
| Divider | poly resistors | 27 res_high_po_1p41 units in common centroid | the plan's review estimated 3 mV of ratio error at 3 sigma, against 13 mV with narrow units |
| Output | 1.817 V in the top-level run | 1.7996 to 1.8037 V over corners, 1.7961 to 1.8064 V with mismatch | extracted layout, see above |
| Area | 300 x 225 um, 0.0675 mm2 | 335.6 x 262.2 um, 0.088 mm2 | the 41.8 pF capacitor alone takes 0.026 mm2 at 2 fF/um2, and the 0.04 mm2 goal is missed |

The gm/ID tables and the pass-device sweep behind these sizes are written by `make gmid`; the Miller sweep is recorded in the design note on the Miller capacitor.
