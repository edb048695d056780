# Brown-out comparators

niprail_brownout holds two alike comparators on the divider taps. Comparator A compares TAPA (19/27 of VOUT) with VREF and raises BO_A while VOUT is below 1.705 V. Comparator B does the same on TAPB (20/27) at 1.62 V. Both flags are VCC logic and are also high while EN_H is low, that is while the regulator is disabled or the supervisor holds it off. The budgets are those of the Brown-out comparators and protection section of the architecture. The flags leave the regulator on the pins BO_A and BO_B.

## Operation

Each comparator is an NMOS pair (MXIN on the tap, MXREF on VREF, X standing for A or B) with a PMOS mirror load and a PMOS gain stage. Both inputs are gates only, so the taps' accuracy and VREF are not loaded. The pair devices are nfet_g5v0d10v5 of W = 13 um and L = 4 um, each in two fingers. The end fingers MXDUMMY1 and MXDUMMY2 of the same diffusion have their gates on VSS and both strips on X_MIR. The pair's tail TAILX is two bias units in series in the unit row niprail_units (near 0.47 uA), so the pair runs in weak inversion, and the kit's VT mismatch puts it near 1.6 mV sigma.

The mirror is built from pfet_g5v0d10v5 units (W = 4 um, L = 8 um), three on the diode side and three on the output side. While the tap is above VREF the mirror is 1:1, so the falling threshold sits at VREF. While X_GOOD is low, MXHSW switches in MXHYS as a fourth output unit, and the pair must then carry 4/3 of the reference side's current before the comparator releases. The rising threshold therefore lies about n UT ln(4/3) above VREF at the tap, and the hysteresis grows with temperature.

MXGAIN (W = 1 um, L = 1 um) pulls X_GOOD up against MXSINK, an nfet of W = 3 um and L = 4 um on NB that sinks near 0.2 uA. X_OUT slews on about half the tail current, so it must swing little. MXCLAMP, an nfet follower from VCC with its gate on X_MIR, holds X_OUT a threshold or more below X_MIR while the tap is high (near 2.5 V at tt, 1.8 V at ss and -55 C), so X_OUT rises only 1 to 2 V before MXGAIN turns off. Near the trip point the clamp is off and both pair drains sit near X_MIR, so it moves neither threshold. The supply current is near 0.7 uA a comparator while its tap is high and 0.47 uA while it is low, tail included.

The assertion of a flag is deglitched. When X_GOOD falls, MXDN discharges CX (a 10 x 10 um MIM unit, near 0.2 pF) through MXSTARVE, one bias unit at 1 uA, and X_HOLD takes about 0.5 us to reach the trip of the next inverter. A flag clears as soon as the comparator releases, because MXDP charges X_HOLD in a few nanoseconds. This filters the dips that a tap switch causes on TAPA and TAPB when it closes, several hundred millivolts for tens of nanoseconds, as the design review found.

While EN_H is low, the bias mirror shunts NB to VSS and no comparator current flows. The NAND on each output then holds BO_X high. OFF and READY keep X_OUT at VCC and X_GOOD and X_HOLD at VSS, so the comparator waits in its low state. At enable, OFF falls through one bias unit into COFF (14 x 14 um) and keeps that state for about 1 us, until the mirror has turned on. Without this delay the pair pulled X_OUT down before the mirror conducted, and at ff and 125 C BO_B cleared for 0.3 us with TAPB 89 mV below VREF.

| Port | Direction | Function |
|---|---|---|
| VCC | supply | 4.5 to 5.5 V, also the logic level |
| VSS | ground | |
| VREF | input | 1.2 V reference, gates only |
| TAPA | input | divider tap at 19/27 of VOUT, gates only |
| TAPB | input | divider tap at 20/27 of VOUT, gates only |
| NB | input | bias gate of the 1 uA units, gates only |
| EN_H | input | high while the regulator runs |
| TAILA, TAILB | inout | common sources of the pairs, fed by the unit row |
| BO_A | output | high while VOUT is below 1.705 V (falling threshold) or EN_H is low |
| BO_B | output | high while VOUT is below 1.62 V (falling threshold) or EN_H is low |

The leaf contains 67 MOS devices and three cap_mim_m3_1 units. MXSTARVE in each comparator and MOFFSTARVE are bias units on NB, and MXSINK is a narrower device on NB.

## Layout

`layout/niprail_brownout.tcl` draws the leaf in the corner west of the control leaf and the supervisor, against the Miller array. The leaf is an L, 48.5 um wide and 105.35 um tall. Its lower part, as tall as the control leaf, holds the two pairs with the starve units beside them, the logic in one tier of an NMOS row and a PMOS row facing a channel of metal-3 tracks, and CA and CB. Its upper part, 30 um wide beside the supervisor, holds the mirror array with COFF above it. Metal-4 lanes on the west side join the parts, and the two clamps sit under the lanes between CA and the mirror array. X_OUT's lane keeps its distance from X_MIR's, and its buses reach only from the lane to the units that they join, because every femtofarad on X_OUT adds to the delay. The pins on the east edge lie level with the nets that they join across the control leaf, BO_A and BO_B are metal 2 at the bottom edge, and TAILA and TAILB leave the top edge in metal 4 for the unit row.

| Matched group | How it is drawn |
|---|---|
| input pair | fingers dummy, REF, IN, IN, REF, dummy on one diffusion, so the pair is ABBA with end dummies of its own diffusion; pair B is turned over so that the two pairs share the VSS tap between them |
| mirror | per comparator, 3 x 3 units of 4 / 8 um in one well, the hysteresis unit in the centre and the diode and output units on the two diagonals around it, so all three groups have one centroid; the other two corners are dummies with every terminal on VCC |
| pair tails | two bias units each in the unit row, on a diagonal through the IREF diode, so each tail's centroid is the diode's |
| capacitors | CA and CB side by side with their bottom plates abutting, COFF alone, nothing but metal 2 under any plate |

In `signoff run -j 2 signoff/niprail_layout.toml` on 2026-12-25 the delivered cell `niprail` with the placed leaf gave zero DRC errors in KLayout's and Magic's decks, an LVS match and an area of 66 254 um2 against its own row of 67 500 um2. `signoff extract signoff/niprail.toml niprail_open` matched, and `make capm` found no capm.10 edge in `niprail`.

## Results

The figures below are from the schematic: the xschem netlist of the leaf with junction areas and no wire loads. They were made on 2026-12-25 by `tclsh bench/unit/sweep.tcl bench/unit/brownout.sp tt:27:5.0 ss:-55:4.5 ss:125:4.5 ff:125:5.5 ff:-55:5.5`, after `make netlist`.

The testbench drives each tap from the divider's Thevenin equivalent (19/27 and 20/27 of a VOUT source behind 37.5 and 34.6 kohm) and VREF from 1.2 V through 10 kohm. IREF (1 uA) flows into one bias unit, which sets NB, and each comparator's tail is two bias units in series on that NB, as the unit row draws them. The thresholds are read on the flags while VOUT falls from 1.8 to 1.56 V and rises again at 0.24 mV/us, so the deglitch adds about 0.1 mV to the falling thresholds. The ideal falling thresholds are 1.7053 V and 1.6200 V.

| Process | Temp (C) | VCC (V) | A falling (V) | A rising (V) | A hysteresis (mV) | B falling (V) | B rising (V) | B hysteresis (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 5.0 | 1.7044 | 1.7269 | 22.5 | 1.6192 | 1.6405 | 21.4 |
| ss | -55 | 4.5 | 1.7046 | 1.7213 | 16.7 | 1.6194 | 1.6353 | 15.9 |
| ss | 125 | 4.5 | 1.7045 | 1.7335 | 29.1 | 1.6191 | 1.6469 | 27.8 |
| ff | 125 | 5.5 | 1.7042 | 1.7329 | 28.7 | 1.6192 | 1.6463 | 27.2 |
| ff | -55 | 5.5 | 1.7045 | 1.7211 | 16.6 | 1.6192 | 1.6351 | 15.9 |

The delay is the time from a 10 ns step of VOUT, from 1.8 V to 50 mV below the falling threshold just measured, to the flag crossing VCC/2. The supply current is taken with VOUT at 1.8 V (both taps high, flags low), at the bottom of the ramp (both flags high), and with EN_H low and NB at VSS. It includes the two tails.

| Process | Temp (C) | VCC (V) | A delay (us) | B delay (us) | X_HOLD minimum, 250 ns dip (V) | Flags low (uA) | Flags high (uA) | Disabled (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 5.0 | 0.99 | 1.07 | 3.29 | 1.39 | 0.92 | 0.17 |
| ss | -55 | 4.5 | 0.89 | 0.95 | 3.04 | 1.30 | 0.86 | 0.13 |
| ss | 125 | 4.5 | 0.98 | 1.05 | 2.28 | 1.39 | 0.95 | 1.87 |
| ff | 125 | 5.5 | 1.08 | 1.18 | 3.55 | 1.50 | 1.00 | 6.92 |
| ff | -55 | 5.5 | 1.02 | 1.08 | 4.18 | 1.40 | 0.89 | 0.18 |

At every point the following held. A 30 ns pull-down of TAPA by 0.4 V at VOUT 1.8 V, and the same on TAPB, left both flags below 0.1 VCC. A 250 ns dip of TAPA raised no flag either, and the table gives the lowest X_HOLD reached. At ss and 125 C it came within 0.03 V of VCC/2, so a dip that long is near the limit of the deglitch there. Both flags stayed above 0.9 VCC with EN_H low, with NB at VSS and with NB biased. They also stayed high through an enable with VOUT at 1.6 V, 20 mV below the lower threshold.

The mismatch figures come from 30 seeds of the tt_mm models at 27 C and 5.0 V, the same sweep command with the points `tt_mm:27:5.0:1` to `tt_mm:27:5.0:30`. The fourth field of a point sets ngspice's random seed, so each seed is one fixed sample.

| Figure | A | B |
|---|---|---|
| falling threshold, mean | 1.7036 V | 1.6188 V |
| falling threshold, standard deviation | 3.1 mV | 2.7 mV |
| falling threshold, lowest and highest sample | 1.6983 and 1.7095 V | 1.6125 and 1.6233 V |
| largest distance from 1.705 or 1.62 V | 6.7 mV | 7.5 mV |
| hysteresis, lowest and highest sample | 21.1 and 23.7 mV | 20.3 and 22.2 mV |
| delay, longest | 1.08 us | 1.13 us |
| supply current with the flags low, highest | 1.48 uA | |

Every sample passed the pulse, disabled and enable checks. Note that the divider ratio and VREF add to this error in the regulator.

The drawn leaf was checked with the same testbench on its extraction with capacitance (the netlist that `signoff extract` writes for the leaf alone, from a configuration that lists `niprail_brownout` with its layout), by pointing the testbench's include at that netlist. On 2026-12-25 it gave these figures, from the extracted layout. The wiring slows each flag by about 0.5 us and widens the hysteresis by about 1 mV.

| Process | Temp (C) | VCC (V) | A falling (V) | B falling (V) | A hysteresis (mV) | B hysteresis (mV) | A delay (us) | B delay (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 5.0 | 1.7038 | 1.6188 | 23.6 | 22.0 | 1.48 | 1.53 |
| ss | -55 | 4.5 | 1.7042 | 1.6189 | 17.7 | 16.8 | 1.32 | 1.36 |
| ss | 125 | 4.5 | 1.7037 | 1.6184 | 30.6 | 29.1 | 1.49 | 1.54 |
| ff | 125 | 5.5 | 1.7038 | 1.6186 | 29.6 | 28.0 | 1.66 | 1.71 |
| ff | -55 | 5.5 | 1.7041 | 1.6191 | 17.5 | 16.2 | 1.46 | 1.50 |

`tests/unit.test` runs the testbench at tt. It requires both falling thresholds within 15 mV of 1.705 and 1.62 V, a hysteresis of 10 to 40 mV, no flag from the 30 ns pulses, a delay of at most 2 us, both flags high with EN_H low and at enable, at most 1.6 uA of supply current with the flags low and at most 4 uA with them high.

## Open items

The regulator's benches do not yet connect BO_A and BO_B, so sign-off has no brown-out rows. The regulator bench needs a row that no flag rises while the tap selects toggle, and the load-step bench needs rows for BO_A and BO_B: no BO_B flag on the specification's load step, while BO_A reports any excursion below its threshold.
