# Miller capacitor sweep

The Miller capacitor sets the unity-gain frequency, beta gm1 / (2 pi Cc), against the second pole at the output, which is lowest at no load where the pass device carries only the divider and bleed current (near 25 uA). The count of cap_mim_m3_1 units (30 x 30 um, 1.818 pF each) was chosen from the loop and load-step benches.

The figures come from the schematic view, on 2026-12-24. Each count was run by `signoff sim signoff/niprail.toml loop` and `signoff sim signoff/niprail.toml load_step` at tt, ss_cold, ss_hot and ff_hot, in a scratch copy of the project whose Miller netlist held that many units. Each entry is the worst over the four corners. Every loop figure below is from the loop bench with its stronger pivoting (see the design failures).

| Units | Cc (pF) | PM at 0.1 mA (deg) | PM at 5 mA (deg) | PM at no load (deg) | GM at 0.1 mA (dB) | GM at no load (dB) | Undershoot (mV) |
|---|---|---|---|---|---|---|---|
| 14 | 25.5 | 58.8 | 75.2 | 28.4 | 14.3 | 8.2 | 50.6 |
| 17 | 30.9 | 63.3 | 77.7 | 32.7 | 15.6 | 9.0 | 54.7 |
| 20 | 36.4 | 66.6 | 79.4 | 36.4 | 16.7 | 9.7 | 58.6 |
| 23 | 41.8 | 69.2 | 80.8 | 39.6 | 17.6 | 10.2 | 62.2 |
| 26 | 47.3 | 71.2 | 81.8 | 42.3 | 18.3 | 10.5 | 65.6 |

The worst phase and gain margins at no load are always at ss and -55 C, and the worst undershoot at ss and 125 C. The locked rows (45 deg and 10 dB at 0.1 and 5 mA, 150 mV of undershoot) hold over the whole range, so the no-load case decides. 23 units were chosen, the smallest count that keeps 10 dB of gain margin at no load at every corner as well as 39 deg of phase margin. The no-load gain margin has no row of its own. The unity-gain frequency at 0.1 mA is then 235 kHz at ss_hot and 399 kHz at ss_cold.

The 0.35 um design reached 45 deg at 38.5 pF with an 18.5 dB gain margin (LDO regulator for a secure eSIM platform, section Stability). The count here lands close to that value, although the pass device is 24 times wider and the no-load pole, not the full-load one, sets the choice.
