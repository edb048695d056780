# Current limit

The current limit in niprail_boost keeps a shorted VOUT from drawing the hundreds of milliamps that the pass device gives at full gate drive. It senses the pass current with a small replica of the pass device, compares it with a fixed current from the 1 uA bias, and pulls GATE up through the feed-forward's rising mirror once the pass current passes a threshold of 11 to 15 mA over the corners. A 1 ohm short then settles at 12.5 to 16.0 mA on the extracted layout, and VOUT returns to 1.8 V within 2 us of the short's removal with no overshoot. The budgets are those of the Brown-out comparators and protection section of the architecture.

## Operation

MLIMIT is a pfet_g5v0d10v5 of W = 0.5 um and L = 0.5 um with its gate on GATE and its source on VCC_PASS, so it carries about 1/2000 of the pass current. Its drain is the node EXCESS. Five threshold units MLIMITREF1 to MLIMITREF5, with their gates on NB, sink up to 6 to 9 uA from EXCESS over the corners. While the replica carries less than that, the units sit in triode and hold EXCESS within a few tens of millivolts of VSS, and the limit draws only the replica's current.

Above the threshold, the surplus flows into the diode MLIMITD. MLIMITOUT, ten times its width, sinks that surplus times ten out of RISE, the diode node of the rising feed-forward mirror, and MRISE1 to MRISE23 source 23 times that into GATE. GATE is therefore pulled up by about 0.13 times the pass current beyond the threshold (at tt). The short settles where this pull-up equals the amplifier's sink current. With FB low, the amplifier sinks its whole tail, which the load-adaptive tail raises with the pass current, so the settled current lies about 1 mA above the threshold.

MLIMIT has no cascode. In a short its drain sits at the diode voltage of MLIMITD, so its drain-source voltage is close to the pass device's, which keeps the ratio near 1/2000 where it matters. At no load the narrow replica carries several times its share, because a 0.5 um wide device conducts more along its edges in weak inversion, and this sets the limit's quiescent current.

Recovery needs no extra circuit. While the short holds VOUT near VSS, GATE sits one VSG(15 mA) below VCC rather than at VSS. When the short is removed, VOUT rises and the Miller capacitor lifts GATE with it, which turns the pass device down before VOUT reaches 1.8 V.

While the regulator is held off, NB is at VSS and the threshold units are off, so the replica's leakage sets EXCESS at a diode voltage and the limit pulls GATE up, which the pull-up MPU does anyway. After enable, EXCESS falls to VSS within about 2.5 us as NB comes up, before the amplifier pulls GATE down.

## Sizes

| Device | Size | Reason |
|---|---|---|
| MLIMIT | pfet, W 0.5 / L 0.5 um | 1/2000 of the pass device at its L, so that five bias-sized units set the threshold; 5.0e-4 to 6.0e-4 of the pass current at 15 mA over the corners |
| MLIMITREF1 to MLIMITREF5 | nfet, W 5 / L 1 um each | W/L 5 on NB gives 1.2 to 1.8 uA a unit over the corners. At L = 0.5 um the current spreads from 2.8 to 6.5 uA, because the unit no longer tracks the 13 / 4 um bias unit |
| MLIMITD | nfet, W 0.5 / L 1 um | diode of the surplus |
| MLIMITOUT | nfet, W 5 / L 1 um | ten times MLIMITD at the same L, so the gain into GATE is 10 x 23 x 1/2000 |

The replica ratios and unit currents come from single-device DC sweeps with the kit's models at the four corners (the replica beside the 50-finger pass device at VSD near 5 V, a unit on the gate of a 13 / 4 um diode at 1 uA).

## Results

The short bench (`bench/short.sp`) starts the regulator on the 100 us supply ramp, loads it with 1 mA and applies a 1 ohm short from VOUT to VSS from 300 to 400 us with 10 ns edges. The figures below are from the extracted niprail_open, made on 2026-12-25 by `signoff sim signoff/niprail.toml short --corner CORNER` at each corner. The spike is the largest short current in the first microsecond, the later peak the largest after it, and the recovery the time from the removal until VOUT stays inside 1.71 to 1.89 V.

| Corner | Settled current (mA) | Spike (mA) | Later peak (mA) | Recovery (us) | Highest VOUT after removal (V) |
|---|---|---|---|---|---|
| tt | 14.94 | 163.7 | 14.95 | 1.51 | 1.8021 |
| ss_cold | 12.53 | 166.0 | 12.54 | 1.99 | 1.8008 |
| ss_hot | 12.91 | 160.9 | 12.91 | 1.76 | 1.8019 |
| ff_hot | 16.02 | 162.4 | 16.02 | 1.17 | 1.8062 |

The short current settles without ringing. Over the short's last 20 us it varies by at most 0.01 uA at every corner. The spike lasts a few tens of nanoseconds. When VOUT falls by 1.8 V in 10 ns, the Miller capacitor pulls GATE down by about 1.5 V, and the limit pulls it back within about 30 ns (seen in a run of the same bench on the schematic at ff_hot with GATE, EXCESS and RISE saved). Before the limit, the design review found 273 to 331 mA in the short and 3.73 to 5.09 V on VOUT after its removal.

The spread under mismatch is set by the replica's small area (0.25 um2). In 30 fixed-seed samples at ss_cold and at ff_hot on the extraction, made with a temporary `samples = 30` row on the short bench, the settled current was 9.78 to 17.72 mA at ss_cold (mean 12.48 mA, standard deviation 1.80 mA) and 13.52 to 20.31 mA at ff_hot (mean 15.93 mA, standard deviation 1.53 mA). Recovery took at most 2.44 us and VOUT peaked at most at 1.815 V after the removal.

Note that the limit leaves the other benches as they were. On the extraction at the four corners (the same command for each bench on 2026-12-25), start-up settles within 167.7 us, the load step undershoots by at most 56.7 mV and peaks at 1.8715 V, the phase margin at 5 mA is at least 63.4 deg and at no load 38.8 deg, and the 10 us supply steps hold VOUT within 1.767 to 1.842 V. The limit stays idle on the start-up and the load step. In runs of the start-up bench at ss_cold and ff_hot and of the load-step bench at ss_cold, ss_hot and ff_hot on the schematic, with EXCESS saved, EXCESS rose at most 53 mV above VSS once NB was up.

| Corner | Quiescent current, extracted (uA) | Added by the limit, schematic (uA) | Supply current at 5 mA less the load, extracted (uA) |
|---|---|---|---|
| tt | 46.08 | 0.10 | 153.7 |
| ss_cold | 43.76 | 0.10 | 139.6 |
| ss_hot | 43.69 | 0.05 | 149.3 |
| ff_hot | 49.20 | 0.11 | 166.6 |

The added current is the difference of `signoff sim signoff/niprail.toml quiescent --corner CORNER --schematic` with and without the limit.

## Layout

The limit's five units, its diode and its output stand in a row of their own above the top VSS rail of the boost leaf, and face a channel of three metal-3 tracks (EXCESS, NB and RISE). NB and RISE reach that channel through the leaf's margin columns. MLIMIT sits at the east end of the bias row, in the PMOS well, and its drain rises in metal 2 past the east end of the core row to the EXCESS track.

The row makes the leaf 41.3 by 77.0 um, 7.0 um taller and 288 um2 larger than before. The leaf grows into free space below the pass leaf, so the assembly is unchanged and the delivered cell keeps its 63 808 um2 (`niprail.area_um2` in `signoff run -j 2 signoff/niprail_layout.toml --only drc,lvs` on 2026-12-25, with both checks passed). `make capm` finds no capm.10 edge.

## Verification

| Row | Figure | Limit |
|---|---|---|
| `short_current` | `short.short_ma` | 7.5 to 25 mA |
| `short_settling` | `short.short_ripple_ma` | at most 0.5 mA |
| `short_recovery` | `short.recovery_us` | at most 50 us |
| `short_release_peak` | `short.release_peak_v` | at most 1.95 V |

The planted fault `limit_replica` draws and netlists MLIMIT at W = 5 um, the size of the tail's replica. The limit then holds the short at 1.07 to 1.41 mA over the four corners, and `short_current` fails at each of them. `tests/measure.test` checks the bench's measures on a known stimulus and checks that an output that never returns to the window counts the whole 100 us after the removal.

The device-voltage bench `stress` runs the short as a fifth case, applied and released on a regulator started on the ramp at 1 mA. Run alone at ff_hot on the extraction, that case reads 5.5155 V from gate to source on a supervisor device whose source is DETECT, which the short's 10 ns edge pulls about 15 mV below VSS. The highest readings of the whole bench remain in the start-up and supply-step cases.

## Open items

Three sigma below the ss_cold mean of the mismatch run lies near 7.1 mA, under the 7.5 mA floor. Two replica units with ten threshold units in the same row would halve the replica's share of the spread, at about 0.1 uA more quiescent current.
