# Supervisor and control leaves

niprail_supervisor holds the regulator off until VCC has passed its threshold and the reference current flows. niprail_control turns EN and the supervisor's OK into the hold signals EN_B and EN_H, and switches the two divider taps out to their pins. Both leaves run from VCC on g5v0d10v5 devices. The supervisor draws well under a microamp and the control draws leakage only.

## niprail_supervisor

### Operation

Three identical elements divide VCC. Each element is two diode-connected pfet_g5v0d10v5 devices (W = 0.5 um, L = 20 um) in series, in a well tied to the element's own source. Every element therefore sees the same VSG at any current, so TAP sits at exactly VCC/3 at every corner. The long devices keep the stack current at 0.13 to 0.19 uA at 5.5 V.

A comparator compares TAP with VREF. Its NMOS pair (XM1, XM2) runs in weak inversion from a tail that copies NBIAS at about 1/26 of the bias unit, near 30 nA. Its output ABOVE rises when VCC passes 3 VREF, 3.6 V. VREF only reaches a gate.

While OK is high, XMHSW adds XM1H, three more XM1 units, to the TAP side of the pair. The pair then trips at a lower TAP, so the falling threshold sits 0.18 to 0.33 V below the rising one. The hysteresis grows with temperature, as the weak-inversion slope of the pair does.

The detector is four copies of the IREF diode unit, drawn in the unit row niprail_units with their gates on NBIAS and their drains on the port DETECT. Through XMDSW it pulls NOBIAS down against a pull-up that copies the top stack element at minimum width (at most 0.25 uA), so it draws no more than the pull-up's current, while it can sink 4 uA when a supply edge couples charge into NOBIAS. NOBIAS stays high until IREF exceeds 0.05 to 0.07 uA. While NOBIAS is high, XMMS cuts the comparator load and XMCLR holds ABOVE low. Cutting the load matters, because with the load on, clamping ABOVE lets the pair conduct backwards and draw 3.5 uA.

OK is NOR(BELOW, NOBIAS), where BELOW is ABOVE inverted by long devices. XCV (32 fF) couples BELOW to VCC. On power-up BELOW therefore rises with VCC before its inverter can conduct, and OK is held low.

EN_REF low opens the stack foot (XMSEN), the tail (XMTSW) and the detector (XMDSW), and XMDOFF pulls NOBIAS high. Only leakage flows and OK is low.

| Port | Direction | Function |
|---|---|---|
| VCC | supply | 4.5 to 5.5 V, also the logic level |
| VSS | ground | |
| VREF | input | 1.2 V reference, gate only |
| NBIAS | input | gate of the IREF diode in niprail_units, gates only |
| DETECT | inout | drain of the four detector units in niprail_units |
| EN_REF | input | high enables the supervisor's branches |
| OK | output | high while VCC is above threshold and IREF flows |

The leaf contains 27 MOS devices and three cap_mim_m3_1: CNB1 and CNB2 (22.6 x 22.6 um each, 2 pF together) from NOBIAS to VCC, and XCV.

### Results

The figures below come from the schematic: the xschem netlist of the leaf, with junction areas and no wire loads, and the four detector units drawn in the testbench. They were made on 2026-12-25 by `tclsh bench/unit/sweep.tcl bench/unit/supervisor.sp` at 5.0 V for each process and temperature, after `make netlist`. The thresholds moved by less than 1 mV with vdd in an earlier sweep at 4.5, 5.0 and 5.5 V, before CNB was added.

| Process | Temp (C) | Rising (V) | Falling (V) | Hysteresis (V) | VCC current (uA) | Disabled (nA) | OK peak on the ramp (V) | IREF trip (uA) | Delay after a late IREF (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -55 | 3.599 | 3.410 | 0.189 | 0.22 | 0.04 | 0.28 | 0.057 | 5.7 |
| tt | 27 | 3.597 | 3.350 | 0.247 | 0.22 | 0.05 | 0.12 | 0.058 | 5.3 |
| tt | 125 | 3.596 | 3.283 | 0.313 | 0.24 | 1.2 | 0.02 | 0.059 | 5.0 |
| ss | -55 | 3.600 | 3.398 | 0.202 | 0.18 | 0.04 | 0.30 | 0.055 | 5.7 |
| ss | 27 | 3.598 | 3.335 | 0.263 | 0.19 | 0.04 | 0.16 | 0.055 | 5.5 |
| ss | 125 | 3.596 | 3.265 | 0.332 | 0.20 | 0.53 | 0.03 | 0.057 | 5.2 |
| ff | -55 | 3.598 | 3.422 | 0.176 | 0.29 | 0.04 | 0.25 | 0.061 | 5.3 |
| ff | 27 | 3.596 | 3.364 | 0.232 | 0.29 | 0.08 | 0.09 | 0.061 | 5.4 |
| ff | 125 | 3.598 | 3.303 | 0.295 | 0.30 | 2.8 | 0.01 | 0.064 | 5.5 |

The VCC current includes the tail and the detector branch, both drawn through NBIAS copies. At every point OK stayed low with IREF absent for any VCC up to 5.5 V, with EN_REF low, and until a late IREF arrived. The OK peak on the 100 us ramp is reached below 1 V of VCC, where no device conducts yet, and from about 1 V on OK is held near 0 V.

The leaf has no resistor, so the resistor corners do not apply. In the earlier sweep the ll and hh sections at -55 C moved the ramp peak by about 1 mV. A 20-seed run of the tt_mm models at 27 C and 5.0 V, also before CNB, gave a standard deviation of 25 mV on both thresholds.

### Changing the bias unit

The detector units are the same unit as the IREF diode, W = 13 um, L = 4 um, since they sit in one row of niprail_units. The detector then sinks four times IREF whatever the unit size. If the unit changes, you change it in the unit row, and the diodes XMB1, XMB2, XMB4 and XMB5 and the detectors XMD1 to XMD5 in the testbench. The tail XMT (W = 1 um, L = 8 um) follows the unit's W/L, so you keep it between 10 and 50 nA by changing its L. Runs with units of W = 10 um and W = 5 um at L = 2 um moved the thresholds by less than 10 mV and the supply current by less than 0.03 uA.

## niprail_control

### Operation

Two inverters buffer EN into EN_REF. A NAND of EN_REF and OK is squared up by one inverter and drives EN_B through a strong inverter. EN_H is taken from EN_B through a weak inverter, so EN_H can only move after EN_B has passed mid-supply. On disable the discharge gate therefore leads the gate pull-up, and on enable it leads the other enables.

For each tap a NAND of EN_H and SEL_A (or SEL_B) makes the request. Two cross-coupled NOR gates turn it into the switch gate A_ON and the pull-down gate A_GROUND, which are never high together. The switch is an NMOS of W = 6 um, L = 1 um with a PMOS of the same size beside it. The NOR and inverter that drive the switch gates use L = 4 um. That slows the gate edge so that the channel charge leaves into the 0.5 pF pin side rather than into TAPA.

| Port | Direction | Function |
|---|---|---|
| VCC | supply | 4.5 to 5.5 V |
| VSS | ground | |
| EN | input | enable pin, VCC logic |
| OK | input | from niprail_supervisor |
| SEL_A, SEL_B | input | tap selects, VCC logic |
| TAPA, TAPB | input | divider nodes near 1.27 and 1.33 V |
| TAP_A, TAP_B | output | tap pins, pulled to VSS when not selected |
| EN_REF | output | EN buffered, to the IREF switch and the supervisor |
| EN_B | output | NOT (EN_REF AND OK), to the VOUT discharge |
| EN_H | output | NOT EN_B, to the gate pull-up and the other enables |

The leaf contains 52 MOS devices.

### Results

bench/unit/control.sp steps EN, OK, SEL_A and SEL_B through all 16 states, then toggles EN and OK alone, with 4 us a state. Every output must be within 5 % of its rail, and a tap pin within 5 mV of its tap or of VSS, 3.9 us into each state. EN_H and EN_B carry the loads of the next stage, and the taps have a 40 kohm source and 0.5 pF on the pin. The figures come from the schematic level (the SPICE subcircuit that the xschem schematic was transcribed from, and which it matched device for device), at each process and temperature with vdd of 4.5, 5.0 and 5.5 V.

| Process | Temp (C) | Switch on-resistance A / B at 4.5 V (kohm) | Open leakage A / B at 5.5 V (nA) | Static current at 5.5 V (nA) | Least lag of EN_H after EN_B (ns) | Slowest EN_B or EN_H edge (ns) | Truth table |
|---|---|---|---|---|---|---|---|
| tt | -55 | 0.53 / 0.54 | 0.003 / 0.003 | 0.3 | 0.52 | 5.0 | pass |
| tt | 27 | 0.79 / 0.81 | 0.002 / 0.002 | 0.4 | 0.73 | 5.4 | pass |
| tt | 125 | 1.16 / 1.20 | 0.17 / 0.17 | 8.8 | 1.03 | 5.9 | pass |
| ss | -55 | 0.55 / 0.56 | 0.003 / 0.003 | 0.3 | 0.63 | 5.1 | pass |
| ss | 27 | 0.81 / 0.84 | 0.003 / 0.002 | 0.4 | 0.87 | 5.5 | pass |
| ss | 125 | 1.21 / 1.24 | 0.12 / 0.12 | 3.8 | 1.12 | 6.1 | pass |
| ff | -55 | 0.51 / 0.53 | 0.003 / 0.003 | 0.3 | 0.46 | 5.0 | pass |
| ff | 27 | 0.76 / 0.78 | 0.002 / 0.001 | 0.6 | 0.67 | 5.3 | pass |
| ff | 125 | 1.12 / 1.15 | 0.25 / 0.25 | 21.4 | 0.95 | 5.7 | pass |

The on-resistance is highest hot, not cold, because mobility falls faster than the threshold. The lag is measured between the mid-supply crossings of EN_B and EN_H over five edges, driven by EN and by OK in both directions.

Selecting a tap connects 0.5 pF at 0 V to the divider, which moves 0.64 pC. In the testbench TAPA then falls to 0.12 to 0.19 V and recovers with a time constant near 20 ns (40 kohm and 0.5 pF). That is set by the pin load, and the parasitic capacitance of the real divider will make the dip shallower. Deselecting a tap kicks TAPA down by at most 0.43 V for about 3 ns.

## Running the testbenches

You run both testbenches with `make unit`, which netlists the leaves first, or one of them from bench/unit with `ngspice -b supervisor.sp` after `make netlist`. Each takes about 6 s. `tclsh bench/unit/sweep.tcl DECK PROCESS:TEMP:VDD ...` runs a testbench at several points and prints its figures. The process corner is the section name on the `.lib` line, the temperature is set with a `.temp` line and the supply with `.param vdd`. The supervisor testbench prints these figures:

| Figure | Meaning |
|---|---|
| vcc_rise_v, vcc_fall_v | VCC where OK crosses VCC/2 on a 0.2 mV/us rise and fall |
| hysteresis_v | their difference |
| icc_ua | VCC current at vdd, enabled, IREF present |
| icc_no_iref_ua | VCC current at 5.5 V with IREF absent |
| icc_off_na | VCC current at vdd with EN_REF low |
| ramp_ok_max_v | highest OK on the 100 us ramp while VCC is below 2.4 V |
| no_iref_low | 1 if OK stays below 0.5 V with IREF absent, VCC up to 5.5 V and back |
| off_low | 1 if OK stays below 0.5 V with EN_REF low |
| late_iref_ok, late_iref_delay_us | 1 if OK waits for an IREF that arrives 50 us after the ramp and rises within 50 us of it, and that delay |
| iref_trip_ua | IREF at which OK rises when IREF is ramped slowly |

The control testbench prints truth_errors and truth_ok, order_ns and order_ok (the least lag of EN_H after EN_B), edge_ns, static_na, ron_a_ohm and ron_b_ohm (10 uA drawn from a closed switch), and leak_a_na and leak_b_na (open switch, tap held at its voltage).

Both testbenches use gear integration. With the default trapezoidal method a settled node driven through a triode device kept a slowly decaying error current of a few hundred nanoamps, which reads as a false static current.

## Design problems found

| Problem | Cause | Fix |
|---|---|---|
| The regulator toggled on and off at the typical corner and never started | Connecting NBIAS to the discharged mirror gates pulled it low for a few us, so the detector released OK, which shunted the gates again | CNB, 2 pF from NOBIAS to VCC, deglitches the detector |
| A 1 V/us supply step at ff and 125 C dropped the regulator for 10 to 14 us | CNB pushed 2 uA into NOBIAS, beyond the single detector unit's 1 uA | The detector is four units, which can sink 4 uA at no extra static current |
| 3.5 uA from VCC with IREF absent or EN_REF low | ABOVE was clamped to VSS while the mirror load stayed on, so XM3, XM1 and XM2 (backwards) formed a path to the clamp | XMMS cuts the mirror load whenever NOBIAS is high |
| EN_H crossed mid-supply 0.5 ns before EN_B on an edge driven by OK | EN_B came straight from the NAND, whose edge is slow when its input has a 100 ns edge | EN_B is buffered by two inverters and EN_H is driven by a weak inverter |
| TAPA pulled to 4 mV for a few ns when a tap was deselected (ff, 125 C) | The fast fall of the switch gate kicked TAPA down, which turned the switch back on just as the pull-down engaged | Switch gate drivers with L = 4 um and a PMOS as wide as the NMOS, so the deselect dip is at most 0.43 V |
| Thresholds 40 mV apart from their DC values | The first testbench ramped VCC at 3 mV/us, and the comparator gates load TAP | The testbench ramps at 0.2 mV/us across both thresholds |

## Limits

- The threshold is 3 VREF, so it assumes a settled reference. If the bandgap is still starting when VCC passes 3.6 V, the threshold falls with VREF.
- Below about 1 V of VCC at ss and -55 C no device conducts, and OK, EN_B and EN_H float between the rails. VOUT can then rise at most to VCC, below 1 V.
- If EN falls while OK rises within the same 100 ns, EN_B drops for about 13 ns. In the regulator OK only rises while EN_REF is already high, so this needs a coincidence of the two edges.
- Mismatch was run for the supervisor at tt only, and neither leaf has been run alone with wire loads. Both run with the wire-load estimates in every regulator bench.
