# gm/ID tables

The amplifier, bias and pass device sizes of niprail come from gm/ID tables of the kit's 5 V devices, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`. Each table holds a single-finger device of W = 10 um at L = 0.5, 1, 2 and 4 um, swept in VGS from 0 to 2.5 V in 10 mV steps at |VDS| = 1.0 V. There is one table per device, process corner (tt, ss, ff) and temperature (-55, 27, 125 C). The NMOS tables also hold a second curve at VSB = 0.3 V, which is where the input pair's common source sits.

## Running

You need ngspice on the path and `PDK_ROOT` pointing at the folder that holds `sky130A`. Run the three scripts in order with the same output folder:

```
tclsh gmid/characterise.tcl build/gmid
tclsh gmid/pass_sweep.tcl build/gmid
tclsh gmid/size.tcl build/gmid
```

The decks, logs and raw results go to `build/gmid/decks`. Two ngspice runs go at a time, each on one thread, and the whole set takes under a minute. Any failed run, error in a log, missing result or bad number stops the script with a non-zero exit.

`pass_sweep.tcl` takes the pass width as an optional second argument in um (default 1000, a whole number of 20 um fingers, the finger width that niprail_pass is drawn with).

## Tables

The tables are named `nfet_tt_27.tsv`, `pfet_ss_-55.tsv` and so on. They are tab-separated with one header line. PMOS values are magnitudes, so `vgs_V` is VSG there.

| column | meaning |
| --- | --- |
| L_um | drawn length |
| vgs_V | gate-source voltage |
| id_per_w_A_um | drain current per um of width |
| gm_id_per_V | gm/ID |
| gm_gds | intrinsic gain |
| vth_V | threshold voltage reported by the model |
| vdsat_V | saturation voltage reported by the model |
| vsb_V | source-body voltage |

Note that the models show a gm/ID hump just below threshold. At 27 C the NMOS reaches about 18.7 /V at VSB = 0 and 19.5 /V at VSB = 0.3 V, and it stays near 18 over several decades of current below that. A gm/ID near 18 therefore fixes the current density only loosely.

## Lookup

`lookup.tcl` provides the package `gmidlookup` with these procedures:

| procedure | result |
| --- | --- |
| `gmid::read path` | a table, or an error for a missing file, a missing column, a line of the wrong length or a field that is not a finite number |
| `gmid::lookup table L vsb xcolumn x ycolumn` | ycolumn interpolated linearly at xcolumn = x |
| `gmid::worst tables L vsb xcolumn x ycolumn ?min\|max?` | the name of the table with the lowest (or highest) result, and that result |
| `gmid::load dir device corners temperatures` | a dict of tables keyed by corner and temperature |

A lookup uses only the run of the sweep over which the x column is strictly monotonic up to VGS = 2.5 V. A lookup by gm/ID therefore lands on the strong-inversion side of the hump, while a lookup by current density can use the whole sweep. An L that is not in the table, or an x outside the run, is an error.

## Sizing

`size.tcl` sizes each block at its target gm/ID, rounds the width to fingers near 10 um (the pair to 8 fingers a side, which its common-centroid layout needs) and reports the operating point of the rounded device. It writes `sizing.txt` and exits non-zero when the bias unit misses its limit at ss and -55 C (gm/ID of at least 20 /V and VDSAT of at most 80 mV).

| block | device | L (um) | current | target |
| --- | --- | --- | --- | --- |
| pair | nfet, VSB = 0.3 V | 2 | 8 uA a side | gm/ID 18 at tt, 27 C |
| load | pfet | 4 | 8 uA a side | gm/ID 9 at tt, 27 C |
| bias unit | nfet | 4 | 1 uA | gm/ID 22 at ss, -55 C |

`pass_sweep.tcl` sweeps pass widths of 200 to 2000 um at L = 0.5 um, source and body at 4.5 V and drain at 1.8 V, at ss and 125 C. It reports the VSG for 5 mA at each width and the width for 5 mA at VSG = 1.3 V. For the chosen width it reports gm at 0.025, 0.11 and 5 mA at tt 27 C (5.0 V), ss 125 C (4.5 V) and ff 125 C (5.5 V), and the off current at VSG = 0 at ff 125 C. It writes `pass.txt` for reading and `pass.tsv` for `size.tcl`.
