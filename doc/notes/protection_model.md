# Brown-out comparators and current limit in the model

The Verilog-A model `niprail` carries the two brown-out flags as the pins BO_A and BO_B, after TAP_B, and the current limit of the boost leaf as a pull-up into GATE. Its pin order is `VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B BO_A BO_B`, the order of the regulator. The transistor-level comparators are described in `doc/notes/brownout.md`.

## Brown-out comparators

Each comparator is one internal node, STATE_A or STATE_B, with a fixed capacitance. The state runs from 0 (VOUT good) to 1 (VOUT low). It relaxes towards a target, which is a tanh decision between the divider tap (`kta` or `ktb` times VOUT) and VREF plus the comparator's offset. While the regulator is disabled or held off, the target is 1.

The state sets at the rate 1/`tbo_set` and clears at 1/`tbo_clear`, so a flag is asserted `tbo_set` ln 2 after the tap falls well below its threshold and released `tbo_clear` ln 2 after it rises well above. This is the deglitch delay, and a dip shorter than it raises no flag. Once a state has passed its midpoint, it raises its own threshold by the hysteresis `hys_bo_a` or `hys_bo_b`. Feeding the state back before its midpoint would let the decision's width move the trip, so the feedback goes through a smooth step of the state.

A flag is VCC while its state is past the midpoint or the regulator is off, and VSS otherwise, behind `rbo`. Each comparator draws `nbo_good` units of the reference current while its tap is high and `nbo_low` while it is low, and nothing while the regulator is off.

| Parameter | Meaning | Source |
|---|---|---|
| `vos_bo_a`, `vos_bo_b` | falling trip at the tap, less VREF | leaf ramp |
| `hys_bo_a`, `hys_bo_b` | rising trip less falling trip, at the tap | leaf ramp |
| `tbo_set`, `tbo_clear` | state time constants, the mean delays of A and B divided by ln 2 | leaf steps |
| `nbo_good`, `nbo_low` | supply current of one comparator per unit of IREF, tap high and low | leaf ramp |
| `wbo` | width of the decision at the tap, 1 mV | not fitted |
| `rbo` | output resistance of the flags, 5 kohm | not fitted |

The falling threshold at VOUT is (VREF + `vos_bo_a`) / `kta` for BO_A and the same with `ktb` for BO_B.

### Fit

The model bench fits the comparators from the leaf `niprail_brownout` at each corner. NB comes from the bias leaf and the unit row at the reference current, EN_H is tied to VCC and VREF comes through 10 kohm. Two decks drive both taps from one source:

- A ramp from VREF + 40 mV down to VREF - 20 mV and back at 0.1 mV/us, which gives both trips and the supply current with the taps high and low.
- Steps with 10 ns edges from VREF + 40 mV to VREF - 35 mV (50 mV below the threshold at VOUT) and back, which give the delays to VCC/2 on each flag.

The bench wires the unit row and the comparators by port name, so a port that both leaves share joins them in every deck. The divider's delay at FB is measured with the comparators' inputs on its taps. Their gate capacitance raises that delay on the leaf netlists from 2.1 to 14.3 ns at tt (13.0 to 17.7 ns over the four corners), which lowers the transistors' phase margin at 5 mA. In the model bench's 5 mA loop deck at tt, the margin on the leaf netlists falls from 84.0 to 79.0 deg once the leaf is placed (with the boost leaf before its current limit), and the model follows it within 0.6 deg.

The fitted values below come from `tclsh model/fit.tcl`, with the signoff variables of each corner set, on 2026-12-25. They are from the leaf netlists and are the same for both netlists under test in the next section. Values at the tap are divided by `kta` or `ktb` (0.7038 and 0.7409) to give them at VOUT.

| Corner | A falls at VOUT (V) | B falls at VOUT (V) | Hysteresis A, B at VOUT (mV) | Set delay (us) | Clear delay (us) | `nbo_good` | `nbo_low` |
|---|---|---|---|---|---|---|---|
| tt | 1.7046 | 1.6194 | 22.3, 21.1 | 1.02 | 0.27 | 1.487 | 1.004 |
| ss_cold | 1.7047 | 1.6195 | 16.8, 16.0 | 0.90 | 0.20 | 1.425 | 0.971 |
| ss_hot | 1.7045 | 1.6194 | 29.2, 27.7 | 1.03 | 0.41 | 1.490 | 0.996 |
| ff_hot | 1.7045 | 1.6193 | 28.0, 26.6 | 1.12 | 0.34 | 1.563 | 1.044 |

### Agreement

The figure `brownout_error_mv` of the model bench is the larger difference between the model's and the transistors' falling thresholds at VOUT, over BO_A and BO_B. The own row `model_brownout_agreement` holds it to 5 mV at every corner.

Both sides run the regulator at 1 mA with its loop broken at FB. FBG (or TAP_B of the model) is driven to FB times 1.8 V over a target voltage, so the regulator holds VOUT at that target while the target falls through 30 mV about each falling threshold at 0.1 mV/us and rises through each rising threshold at 0.2 mV/us. A threshold is VOUT when its flag crosses VCC/2. A faster ramp reads the transistors' lag at small overdrive, which the model does not carry: at 1 mV/us the transistors' falling thresholds read 1.8 mV lower at tt.

The leaf was not placed in the regulator's SPICE level when the runs below were made, on 2026-12-25. They come from `tclsh model/fit.tcl` with `SIGNOFF_NETLIST` set to two copies of the netlist that signoff passes, each with the leaf added inside `niprail_open` on VCC, VSS, VREF, TAPA, TAPB, NB and EN_H and its flags on the new pins, and with the boost leaf netlisted from its schematic with the current limit. One copy holds the leaf netlists (schematic). The other holds the extracted `niprail_open` of the layout without the leaf, with the leaf's schematic added inside it, so its comparators carry no wiring and its boost leaf has no current limit. All figures are the model against those transistors.

| Corner | Largest difference, extracted with the leaf (mV) | Largest difference, leaf netlists (mV) | Rising thresholds, model against transistors (mV) |
|---|---|---|---|
| tt | 0.355 | 0.408 | -0.54 to -0.57 |
| ss_cold | 0.348 | 0.375 | -0.41 to -0.48 |
| ss_hot | 0.356 | 0.383 | -0.47 to -0.53 |
| ff_hot | 0.367 | 0.418 | -0.63 to -0.76 |

The model's falling thresholds lie 0.29 to 0.42 mV above the transistors' at every corner. In the same runs the other model rows stayed met, with at most 1.61 mV at 5 mA, 2.22 % of quiescent current, 1.22 deg of phase margin and 9.6 % of start-up time.

### Limits

- The taps are ideal fractions of VOUT, so selecting a tap does not dip them as it dips the transistors' taps.
- At enable the transistors hold both flags for about 1 us until their mirrors conduct. The model releases a flag `tbo_clear` ln 2 after EN_H rises, which makes no difference while VOUT is still ramping up.
- The model's comparators decide as soon as a tap crosses its threshold, whereas the transistors lag by 1 to 2 mV at VOUT on a 1 mV/us ramp.

## Current limit

In the boost leaf a replica of the pass device (MLIMIT) carries about 1/2000 of the pass current against five threshold units on NB, and the surplus is mirrored into GATE through the feed-forward's sourcing mirror. The replica's drain sits near VCC less a diode voltage, so it senses VSG rather than the pass current at the pass device's own VSD. The model therefore evaluates its pass-device law at the fixed drain voltage `vsd_limit` and pulls GATE up from VCC by `klimit` times the excess of that current over `nlimit` units of the reference current, with a softplus knee of width `wlimit`. The threshold scales with the bias current, so while the regulator is off the limit only adds to the pull-up on GATE.

The fit reads the pull-up out of GATE from the boost deck's VSG sweep and the pass current at VSD = 2.7 V from the pass deck, at the same VSG points, and fits a straight line where the pull-up is 0.1 to 1 mA. Below that lies the knee, and above it the mirror saturates. `vsd_limit` is 2.7 V, the drain voltage of that sweep, and `wlimit` (0.3 mA) is not fitted.

The runs below use the boost leaf with its limit, netlisted from its schematic, in the copy of the leaf netlists described above. The short is that of the short bench, 1 ohm for 100 us at 1 mA, run on 2026-12-25 by a copy of its deck with either the model or the leaf netlists as the regulator.

| Corner | Threshold at 2.7 V (mA) | `klimit` | Short current, model (mA) | Short current, leaf netlists (mA) | Recovery, model and leaf netlists (us) |
|---|---|---|---|---|---|
| tt | 10.84 | 0.1035 | 18.2 | 15.1 | 1.3, 1.4 |
| ss_cold | 9.59 | 0.1065 | 14.6 | 12.7 | 1.8, 1.9 |
| ss_hot | 9.85 | 0.1001 | 15.3 | 13.0 | 1.7, 1.7 |
| ff_hot | 10.51 | 0.0953 | 20.1 | 16.3 | 1.0, 1.1 |

The model's short current is 15 to 24 % above the transistors'. The limit itself is fitted within the pass deck's range, but in a short the pass device runs at a VSD near 5 V, where the model's linear channel-length modulation (fitted between 1.2 and 2.7 V) gives 1.38 times its current at 2.7 V against 1.25 times for the leaf at tt. The tail boost, which the limit must overcome, is also extrapolated beyond 8 mA (about 250 uA of tail at 18 mA in the model, against 171 uA for the leaf at 16 mA). After the short is removed, both return to the window within 2 us and peak below 1.81 V.
