# Brown-out comparators

niprail_brownout holds two alike comparators on the divider taps. Comparator A compares TAPA (19/27 of VOUT) with VREF and raises BO_A while VOUT is below 1.705 V. Comparator B does the same on TAPB (20/27) at 1.62 V. Both flags are VCC logic and are also high while EN_H is low, that is while the regulator is disabled or the supervisor holds it off. The budgets are those of the Brown-out comparators and protection section of the architecture. The flags leave the regulator on the pins BO_A and BO_B.

## Operation

Each comparator is an NMOS pair (MXIN on the tap, MXREF on VREF, X standing for A or B) with a PMOS mirror load and a PMOS gain stage. Both inputs are gates only, so the taps' accuracy and VREF are not loaded. The pair devices are nfet_g5v0d10v5 of W = 13 um and L = 4 um, each in two fingers. The end fingers MXDUMMY1 and MXDUMMY2 of the same diffusion have their gates on VSS and both strips on X_MIR. The pair's tail TAILX is two bias units in series in the unit row niprail_units (near 0.47 uA), so the pair runs in weak inversion, and the kit's VT mismatch puts it near 1.6 mV sigma.

The mirror is built from pfet_g5v0d10v5 units (W = 4 um, L = 8 um), three on the diode side and three on the output side. While the tap is above VREF the mirror is 1:1, so the falling threshold sits at VREF. While X_GOOD is low, MXHSW switches in MXHYS as a fourth output unit, and the pair must then carry 4/3 of the reference side's current before the comparator releases. The rising threshold therefore lies about n UT ln(4/3) above VREF at the tap, and the hysteresis grows with temperature.

MXGAIN (W = 1 um, L = 1 um) pulls X_GOOD up against MXSINK, an nfet of W = 2 um and L = 4 um on NB that sinks near 0.14 uA. The gain device is small so that X_OUT stays light and the device turns off close below VCC, which keeps the step delay under 2 us at the low tail current. The supply current is near 0.6 uA a comparator while its tap is high and 0.47 uA while it is low, tail included.

The assertion of a flag is deglitched. When X_GOOD falls, MXDN discharges CX (a 10 x 10 um MIM unit, near 0.2 pF) through MXSTARVE, one bias unit at 1 uA, and X_HOLD takes about 0.5 us to reach the trip of the next inverter. A flag clears as soon as the comparator releases, because MXDP charges X_HOLD in a few nanoseconds. This filters the tap dips that finding B4 of the design review describes (several hundred millivolts for tens of nanoseconds when a tap switch closes).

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

The leaf contains 65 MOS devices and three cap_mim_m3_1 units. MXSTARVE in each comparator and MOFFSTARVE are bias units on NB, and MXSINK is a narrower device on NB.

## Layout

`layout/niprail_brownout.tcl` draws the leaf in the corner west of the control leaf and the supervisor, against the Miller array. The leaf is an L, 48.5 um wide and 105.35 um tall. Its lower part, as tall as the control leaf, holds the two pairs with the starve units beside them, the logic in one tier of an NMOS row and a PMOS row facing a channel of metal-3 tracks, and CA and CB. Its upper part, 30 um wide beside the supervisor, holds the mirror array with COFF above it. Metal-4 lanes on the west side join the parts. The pins on the east edge lie level with the nets that they join across the control leaf, BO_A and BO_B are metal 2 at the bottom edge, and TAILA and TAILB leave the top edge in metal 4 for the unit row.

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
| tt | 27 | 5.0 | 1.7045 | 1.7267 | 22.2 | 1.6191 | 1.6403 | 21.2 |
| ss | -55 | 4.5 | 1.7046 | 1.7211 | 16.5 | 1.6192 | 1.6352 | 16.0 |
| ss | 125 | 4.5 | 1.7042 | 1.7332 | 29.0 | 1.6190 | 1.6468 | 27.8 |
| ff | 125 | 5.5 | 1.7041 | 1.7327 | 28.6 | 1.6187 | 1.6461 | 27.4 |
| ff | -55 | 5.5 | 1.7045 | 1.7210 | 16.5 | 1.6192 | 1.6350 | 15.8 |

The delay is the time from a 10 ns step of VOUT, from 1.8 V to 50 mV below the falling threshold just measured, to the flag crossing VCC/2. The supply current is taken with VOUT at 1.8 V (both taps high, flags low), at the bottom of the ramp (both flags high), and with EN_H low and NB at VSS. It includes the two tails.

| Process | Temp (C) | VCC (V) | A delay (us) | B delay (us) | X_HOLD minimum, 250 ns dip (V) | Flags low (uA) | Flags high (uA) | Disabled (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 5.0 | 1.18 | 1.14 | 4.02 | 1.22 | 0.92 | 0.15 |
| ss | -55 | 4.5 | 1.00 | 0.96 | 3.51 | 1.13 | 0.86 | 0.11 |
| ss | 125 | 4.5 | 1.14 | 1.08 | 2.87 | 1.23 | 0.95 | 1.83 |
| ff | 125 | 5.5 | 1.38 | 1.31 | 4.46 | 1.33 | 1.00 | 6.87 |
| ff | -55 | 5.5 | 1.16 | 1.11 | 4.86 | 1.23 | 0.89 | 0.16 |

At every point the following held. A 30 ns pull-down of TAPA by 0.4 V at VOUT 1.8 V, and the same on TAPB, left both flags below 0.1 VCC. A 250 ns dip of TAPA raised no flag either, and the table gives the lowest X_HOLD reached, against a trip near VCC/2. Both flags stayed above 0.9 VCC with EN_H low, with NB at VSS and with NB biased. They also stayed high through an enable with VOUT at 1.6 V, 20 mV below the lower threshold.

The mismatch figures come from 30 seeds of the tt_mm models at 27 C and 5.0 V, the same sweep command with the points `tt_mm:27:5.0:1` to `tt_mm:27:5.0:30`. The fourth field of a point sets ngspice's random seed, so each seed is one fixed sample.

| Figure | A | B |
|---|---|---|
| falling threshold, mean | 1.7035 V | 1.6194 V |
| falling threshold, standard deviation | 3.1 mV | 3.1 mV |
| falling threshold, lowest and highest sample | 1.6981 and 1.7095 V | 1.6137 and 1.6255 V |
| largest distance from 1.705 or 1.62 V | 6.9 mV | 6.3 mV |
| hysteresis, lowest and highest sample | 21.1 and 23.6 mV | 20.3 and 22.8 mV |
| delay, longest | 1.28 us | 1.20 us |
| supply current with the flags low, highest | 1.29 uA | |

Every sample passed the pulse, disabled and enable checks. Note that the divider ratio and VREF add to this error in the regulator.

`tests/unit.test` runs the testbench at tt. It requires both falling thresholds within 15 mV of 1.705 and 1.62 V, a hysteresis of 10 to 40 mV, no flag from the 30 ns pulses, a delay of at most 2 us, both flags high with EN_H low and at enable, at most 1.6 uA of supply current with the flags low and at most 4 uA with them high.

## Open items

The regulator's benches do not yet connect BO_A and BO_B, so sign-off has no brown-out rows. The regulator bench needs the no-flag row with the tap selects toggled (finding B4), and the load-step bench the rows for BO_A and BO_B (finding B2).
