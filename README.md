# niprail

niprail is a low-dropout regulator on SKY130 that turns a noisy 4.5 to 5.5 V pad
supply (VCC) into a 1.8 V rail (VOUT) for a 5 mA digital core with 200 pF of its
own capacitance, over a junction range of -55 to 125 C. It is the classic
Miller-compensated regulator of a 0.35 um eSIM platform, ported to the kit's
g5v0d10v5 thick-oxide devices. Every block is transistor level.

An NMOS-input five-transistor amplifier compares 2/3 of VOUT with the 1.2 V
bandgap reference and drives the gate of a 1000 um PMOS pass device. A Miller
capacitor from the amplifier output to VOUT splits the two loop poles. A bias
mirror scales the 1 uA reference current into the amplifier tail and a 15 uA
bleed. A supervisor holds the regulator off until VCC and the reference current
are present, and the divider brings out two monitor taps for later brown-out
comparators.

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

## Results

@@RESULTS@@

## Layout

![niprail layout](doc/niprail_layout.png)

The picture shows the delivered cell `niprail` as built by `make layout` and
rendered by `make picture` (`scripts/layout_png.py`, KLayout in batch). Each leaf
is drawn by a short Magic Tcl script under `layout/` with the kit's device
generators, and labels its ports on metal 3 along one edge. The assembly
(`layout/niprail_open.tcl`) places two columns about a channel of metal-2
tracks: the Miller array, the supervisor and the control logic on the west, the
pass device, divider, amplifier, unit row and bias switches on the east. The
VCC and VOUT straps are metal-4 resistors (`res_generic_m4`, 10 by 200 um, near
0.94 ohm each) drawn over the channel, and the divider senses VOUT at the pin,
so the output strap is inside the loop. `layout/niprail.tcl` adds the one
metal-2 bridge from FB to FBG that closes the loop in the delivered cell.

| Matched group | How it is drawn |
|---|---|
| input pair | 16 fingers of 8.75 / 2 um in the order ABBA ABBA, a dummy device at each end |
| mirror load | fingers AA BB BB AA between two tied-off dummy fingers |
| divider | 31 units in one row, the 18 lower and 9 upper units interleaved about the centre, two dummies at each end |
| bias units | 36 units and 4 dummies in two mirrored rows, tail and bleed alternating about the IREF diode |
| Miller capacitor | 23 units of 30 x 30 um in a 5 x 5 grid, two dummies with shorted plates, top plates on GATE |

@@AREA@@

## Sizing

The sizes come from gm/ID tables of the kit's g5v0d10v5 devices at tt, ss and
ff and at -55, 27 and 125 C, which `make gmid` writes (see `gmid/README.md`).
The operating points below are those device sweeps of `make gmid`, simulated
on single transistors, except the Miller capacitor's, which comes from the
schematic-level sweep in its note.

| Device | Size | Operating point |
|---|---|---|
| input pair | 70 / 2 um, 8 fingers a side, common centroid | 8 uA a side, gm/ID 18 at tt and 27 C, gm 144 uS |
| mirror load | 38 / 4 um, 4 fingers | gm/ID 9, VSG 1.22 V at tt and 27 C |
| bias unit | 13 / 4 um | 1 uA, gm/ID 22 and VDSAT 62 mV at ss and -55 C |
| tail, bleed, bias detector | 16, 15 and 4 bias units, in one interleaved row with the IREF diode | 16 uA and 15 uA; the detector can sink 4 uA |
| pass device | 1000 / 0.5 um, 50 fingers | 5 mA at ss, 4.5 V and 125 C with VSG 1.12 V; gm 1.53 mS at 0.11 mA |
| Miller capacitor | 23 cap_mim_m3_1 units of 30 x 30 um | 41.8 pF, from the sweep in `doc/notes/miller_sweep.md` |
| divider | 27 res_high_po_1p41 units, L = 28.5 um | 180 kohm, 10 uA |

The bias units are separate devices in the leaf `niprail_units`, so that the
row can interleave them with the IREF diode. The supervisor's bias detector is
four units rather than one, so it outruns the deglitch capacitor's current on a
1 V/us supply edge, and the deglitch capacitor is two 22.6 um MIM units. The
supervisor and control leaves are described in
`doc/notes/supervisor_control.md`, the review of the plan in
`doc/design_review.rst` and each failure met while designing in
`doc/failures.rst`.

## Set-up

You need a machine with the tools listed below. Two commands do everything:

```
make regulator     # netlists the leaves, then runs the whole regulator at the typical corner
.ci/run            # builds everything, runs the tests and signs off every configuration
```

`make regulator` prints the regulator bench's figures (settled error from 1.8 V,
peak VOUT, IREF pin current, tap voltages). `.ci/run` runs `make test`, which
ends with a line `N passed, N failed`, then `signoff run` on each configuration
in `signoff/`, and prints `signoff/pending`. A whole `.ci/run` in a fresh clone
took 79 s on 8 cores, of which the sign-off run took 31 s.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf from its xschem schematic into `build/netlist/` |
| `make gmid` | writes the gm/ID tables, the pass-device sweep and the sizing report to `build/gmid/` |
| `make sim BENCH=loop CORNER=ss_hot` | runs one bench at one corner |
| `make test` | runs the project's own tests |
| `make signoff` | runs `signoff run signoff/niprail.toml` |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list |
| ngspice 45 | every simulation |
| xschem | the leaf schematics and their netlists |
| sky130A under `PDK_ROOT` | device models and symbols |
| tclsh 8.6 with tcllib | scripts and tests |
| GNU make | the targets above |

`.ci/run` installs tcl, tcllib, make and rsync from Debian where they are
missing, and stops with an error when ngspice, xschem, signoff or the kit is
absent, since no package registry serves those.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 4.5 to 5.5 V | pad supply, also the logic level of EN and SEL |
| VSS | ground | 0 V | |
| VOUT | output | 1.8 V | regulated rail, 0.1 to 5 mA, stable at no load |
| VREF | input | 1.2 V | reference from the bandgap, a gate input |
| IREF | input | 1 uA | reference current, sunk by the bias mirror |
| EN | input | VCC logic | high enables; low opens every branch and discharges VOUT |
| SEL_A, SEL_B | input | VCC logic | connect TAP_A and TAP_B to their pins while the regulator is enabled |
| TAP_A, TAP_B | output | below 1.35 V | VOUT times 19/27 and 20/27, pulled to VSS when deselected |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and the netlisting script |
| `spice/` | the hand-written level above the leaves (`niprail`, `niprail_open`) and the wire-load estimates |
| `bench/` | the ngspice benches that signoff runs, and the bench sources |
| `bench/unit/` | short benches of single leaves |
| `gmid/` | gm/ID characterisation and sizing |
| `signoff/` | the configuration, the copied locked limits and the pending list |
| `doc/` | design review, design failures and design notes |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` |

## Open items

Everything not yet met or built is listed in `signoff/pending`, which CI
prints. The Verilog-A model, the layout, the planted faults, the crossing run
and the datasheet are not built yet. The supply-rejection stretch row at
100 kHz is missed (8.2 dB at ss_hot in the run above), as the loop gain there
is near 10 dB.
