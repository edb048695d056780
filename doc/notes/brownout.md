# Brown-out comparators

niprail_brownout holds two alike comparators on the divider taps. Comparator A compares TAPA (19/27 of VOUT) with VREF and raises BO_A while VOUT is below 1.705 V. Comparator B does the same on TAPB (20/27) at 1.62 V. Both flags are VCC logic and are also high while EN_H is low, that is while the regulator is disabled or the supervisor holds it off. The budgets are those of the Brown-out comparators and protection section of the architecture. The leaf is not yet placed in the regulator.

## Operation

Each comparator is an NMOS pair (MXIN on the tap, MXREF on VREF, X standing for A or B) with a PMOS mirror load and a PMOS gain stage. Both inputs are gates only, so the taps' accuracy and VREF are not loaded. The pair devices are one bias unit each (nfet_g5v0d10v5, W = 13 um, L = 4 um) at 0.5 uA, and the kit's VT mismatch puts the pair near 1.6 mV sigma.

The mirror is built from pfet_g5v0d10v5 units (W = 4 um, L = 8 um), three on the diode side and three on the output side. While the tap is above VREF the mirror is 1:1, so the falling threshold sits at VREF. While X_GOOD is low, MXHSW switches in MXHYS as a fourth output unit, and the pair must then carry 4/3 of the reference side's current before the comparator releases. The rising threshold therefore lies about n UT ln(4/3) above VREF at the tap, and the hysteresis grows with temperature.

The assertion of a flag is deglitched. When X_GOOD falls, MXDN discharges CX (a 10 x 10 um MIM unit, near 0.2 pF) through one bias unit at 1 uA, and X_HOLD takes about 0.5 us to reach the trip of the next inverter. A flag clears as soon as the comparator releases, because MXDP charges X_HOLD in a few nanoseconds. This filters the tap dips that finding B4 of the design review describes (several hundred millivolts for tens of nanoseconds when a tap switch closes).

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
| BO_A | output | high while VOUT is below 1.705 V (falling threshold) or EN_H is low |
| BO_B | output | high while VOUT is below 1.62 V (falling threshold) or EN_H is low |

The leaf contains 65 MOS devices and three cap_mim_m3_1 units. Nine devices are bias units on NB (MXTAIL, MXSINK1, MXSINK2 and MXSTARVE in each comparator, and MOFFSTARVE), which can move into the unit row niprail_units later. MXSINK1 and MXSINK2 are two units in series, so the gain stage sinks near 0.47 uA. The supply current is therefore near 1.5 uA a comparator while its tap is high and 1 uA while it is low.

## Results

The figures below are from the schematic: the xschem netlist of the leaf with junction areas and no wire loads. They were made on 2026-12-25 by `tclsh bench/unit/sweep.tcl bench/unit/brownout.sp tt:27:5.0 ss:-55:4.5 ss:125:4.5 ff:125:5.5 ff:-55:5.5`, after `make netlist` and `tclsh xschem/netlist.tcl xschem/niprail_brownout.sch build/netlist/niprail_brownout.spice`.

The testbench drives each tap from the divider's Thevenin equivalent (19/27 and 20/27 of a VOUT source behind 37.5 and 34.6 kohm) and VREF from 1.2 V through 10 kohm. IREF (1 uA) flows into one bias unit, which sets NB. The thresholds are read on the flags while VOUT falls from 1.8 to 1.56 V and rises again at 0.24 mV/us, so the deglitch adds about 0.1 mV to the falling thresholds. The ideal falling thresholds are 1.7053 V and 1.6200 V.

| Process | Temp (C) | VCC (V) | A falling (V) | A rising (V) | A hysteresis (mV) | B falling (V) | B rising (V) | B hysteresis (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 5.0 | 1.7048 | 1.7272 | 22.4 | 1.6195 | 1.6410 | 21.5 |
| ss | -55 | 4.5 | 1.7048 | 1.7219 | 17.1 | 1.6195 | 1.6358 | 16.3 |
| ss | 125 | 4.5 | 1.7047 | 1.7343 | 29.6 | 1.6194 | 1.6477 | 28.2 |
| ff | 125 | 5.5 | 1.7048 | 1.7332 | 28.5 | 1.6196 | 1.6465 | 26.9 |
| ff | -55 | 5.5 | 1.7049 | 1.7214 | 16.5 | 1.6196 | 1.6355 | 16.0 |

The delay is the time from a 10 ns step of VOUT, from 1.8 V to 50 mV below the falling threshold just measured, to the flag crossing VCC/2. The supply current is taken with VOUT at 1.8 V (both taps high), at the bottom of the ramp (both flags high), and with EN_H low and NB at VSS.

| Process | Temp (C) | VCC (V) | A delay (us) | B delay (us) | X_HOLD minimum, 250 ns dip (V) | Current (uA) | Flagged (uA) | Disabled (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 5.0 | 1.03 | 1.00 | 3.86 | 2.97 | 1.99 | 0.11 |
| ss | -55 | 4.5 | 0.87 | 0.85 | 3.36 | 2.84 | 1.92 | 0.08 |
| ss | 125 | 4.5 | 1.00 | 0.96 | 2.91 | 2.97 | 1.99 | 1.69 |
| ff | 125 | 5.5 | 1.21 | 1.17 | 4.28 | 3.12 | 2.07 | 6.72 |
| ff | -55 | 5.5 | 1.06 | 1.02 | 4.66 | 2.98 | 2.00 | 0.12 |

At every point the following held. A 30 ns pull-down of TAPA by 0.4 V at VOUT 1.8 V, and the same on TAPB, left both flags below 0.1 VCC. The comparator itself does not follow so short a dip, and X_HOLD did not move. A 250 ns dip of TAPA raised no flag either, and the table gives the lowest X_HOLD reached. Both flags stayed above 0.9 VCC with EN_H low, with NB at VSS and with NB biased. They also stayed high through an enable with VOUT at 1.6 V, 20 mV below the lower threshold.

A 20-seed run of the tt_mm models at 27 C and 5.0 V (the same sweep command with the point `tt_mm:27:5.0`) gave a standard deviation of 3.2 mV at VOUT on the falling threshold of A and 2.3 mV on B, with means of 1.7041 and 1.6187 V. The extreme samples were 1.6969 and 1.7106 V for A and 1.6142 and 1.6219 V for B. The hysteresis varied by 0.6 mV and every sample passed the pulse, disabled and enable checks. Three sigma of A, 9.6 mV, stays within the 15 mV budget. Note that the divider ratio and VREF add to this error in the regulator.

`tests/unit.test` runs the testbench at tt. It requires both falling thresholds within 15 mV of 1.705 and 1.62 V, a hysteresis of 10 to 40 mV, no flag from the 30 ns pulses, a delay of at most 2 us, both flags high with EN_H low and at enable, and at most 4 uA of supply current.

## Open items

The leaf is not yet in the regulator. When it is placed, its bias units move into niprail_units, and the regulator bench needs the no-flag row with the tap selects toggled (finding B4) and the load-step rows for BO_A and BO_B (finding B2). `make netlist` and `make unit` cover only the regulator's leaves, so the unit test netlists this leaf itself. Run the netlist command above before you run the testbench by hand.
