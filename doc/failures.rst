Design failures
===============

Each failure met while designing is kept here with its cause and its fix.
Every figure comes from a schematic-level run of the bench that the section
names.

Strap resistors read as a negative resistance
---------------------------------------------

The VCC and VOUT straps were first written with ``w=10u l=200u``. The kit's
model library sets ``.option scale=1e-6``, so the widths became picometres and
the metal model's width correction made the resistance slightly negative (an op
check read 1.000368 V across a 1 ohm load fed from 1 V). The straps now give
their sizes in micrometres, like every other kit device, and read 0.92 ohm.

Start-up cases with EN tied stayed off
--------------------------------------

The first start-up bench tied EN to the ramp with a line that began with ``V``,
so it was a 1 kV source in place of a 1 kohm resistor and EN sat far below VSS.
Every EN-tied case stayed discharged and the settle time came from the late-EN
case alone. The element is now a resistor, and the start-up bench prints the
final value of each case, which shows a case that never starts.

AC measures rejected under the kit's compatibility mode
-------------------------------------------------------

``.meas ac ... find vdb(vout)`` and ``vm(vout)`` gave "can't parse" warnings
and "no data saved for A.C. Small signal analysis", so the supply-rejection
bench ran no analysis. The AC benches now compute their figures in a
``.control`` block from ``let`` vectors, as the loop bench does.

Start-up overshoot and a missing bias before the supervisor
-----------------------------------------------------------

The first full runs used a stand-in for the supervisor that released the
regulator as soon as EN was high. With EN tied to the 100 us ramp, VOUT peaked
at 1.94 to 1.98 V at ss and ff at 125 C, and with IREF late or absent VOUT
followed VCC to 3.4 to 4.8 V. Both are the cases that the design review
predicted. The supervisor leaf now holds the gate up and VOUT discharged until
VCC passes 3.6 V and IREF flows, and the start-up peak stays at 1.854 V or
below.

The regulator toggled on and off and never started
--------------------------------------------------

With the supervisor in place, the regulator bench at the typical corner kept
VOUT near 0 V while OK pulsed high every few tens of microseconds. When EN_H
rose, the bias leaf connected NBIAS to the discharged gates of the tail, the
bleed and the clamp sink, and charging them from the 1 uA reference pulled NBIAS
to about 0.1 V for a few microseconds. The bias detector took that for a
missing reference and released OK, which shunted the gates again. A 2 pF
capacitor from the detector node to VCC now slows the detector to 20 us or more,
and a late IREF starts the regulator about 12.5 us after it arrives.

A DC point settled with the regulator off
-----------------------------------------

At ss and -55 C the first point of the regulation sweep (4.5 V, 0.1 mA) solved
to VOUT = 0 V with the pass device off, the release clamp on and NBIAS at
0.61 V, although EN_H was high. The figure ``enabled`` checked EN_H alone, so it
passed, while the output rows failed. The DC benches now give ``.nodeset``
values for VOUT, NBIAS, the mirror gate and the clamp, and ``enabled`` also
requires the release clamp to be off at every point. No transient run has shown
this state.

A false notch in the loop gain
------------------------------

At ss and -55 C with no load the loop bench reported a unity-gain frequency of
72 kHz and a phase margin of 352 deg, which passed its 30 deg row. A linear
sweep over 40 to 120 kHz showed a smooth response, and a sweep with 200 points
a decade or a smaller break inductor gave other, equally wrong figures. The
sparse solver's default pivoting was losing accuracy at that operating point.
The AC benches now set ``.option pivrel=0.1``, which gives the same figures as
KLU, and the loop bench folds the phase at crossover into (-360, 0] before it
takes the margin, so a wrapped phase can no longer pass.

A swept DC point stepped into the held-off state
------------------------------------------------

After the Miller capacitor grew to 23 units, one mismatch sample at ss and
-55 C read VOUT = 0 V at 4.5 V and 1 mA. The ``.dc`` sweep had reached that
point by continuation from the one before, and the solver settled on a state
with NBIAS at 0.58 V, the tail off, the gate at VCC and the release clamp on,
with EN_H and OK a few tens of millivolts outside the rails. The ``enabled``
figure read 0 there. The regulation bench now solves each of its 20 points as
an operating point of its own from the nodesets, and a row holds ``enabled``
over every mismatch sample as well.

A 1 V/us supply step dropped the regulator
------------------------------------------

The line_step bench stepped VCC from 4.5 to 5.5 V with 1 us edges at ff and
125 C. The 2 pF deglitch capacitor from NOBIAS to VCC pushed about 2 uA into the
bias detector, which copied IREF and could sink only 1 uA. NOBIAS rose, OK and
EN_H fell, and VOUT was discharged to 0 V (enabled read 0, the lowest VOUT
-0.006 V, schematic view). The detector is now four bias units of the unit row
and can sink 4 uA. It draws no more static current, since the pull-up still
sets the current through it. The same bench then reads enabled = 1 at all four
corners. The trip level of IREF fell from 0.13 to 0.17 uA to 0.05 to 0.06 uA,
and a late IREF now releases the regulator about 5 us after it arrives.

Unit row shorted through its drain risers
-----------------------------------------

The first unit row took every drain from the right-hand strip. A riser from row
A down to its bus and a riser from row B up to its bus then shared a column in
metal 2, and where their spans overlapped they shorted TAIL, VOUT and NBIAS
together. Row B now takes its drains from the left-hand strip, so the risers of
the two rows never share a column.

Generated devices placed by their corner
----------------------------------------

The unit row was first drawn with the box at each device's centre. The
generator places a device's lower-left corner at the box, so every gate and
strip was 2.29 um and 6.785 um away from its wiring, and LVS found floating
gates. The script now offsets the box by the device's half size. A script run
again also kept the shapes of its previous run, because ``load`` reads an
existing cell back from disk; the make rule now deletes a cell's .mag before its
script runs.

Wires that only abutted a generated device
------------------------------------------

The unit row passed LVS on its own but its sources were open in the assembled
regulator. The source straps ended exactly on the bottom edge of the device's
own metal-1 strip, at an odd multiple of 5 nm, and in the flattened GDS the two
edges landed 5 nm apart. Every strap now overlaps the device's strip by 0.35 um.

The assembly rounded the leaves' devices
----------------------------------------

After the assembly was built, the divider failed LVS on its own with 12
resistors where 4 were expected. The assembly script ended with
``writeall force``, which wrote every loaded cell again, and the divider's
generated resistor array came back at a 10 nm grid with its 5 nm details
rounded, which opened its chain. The assembly and the delivered cell now write
only the cells that they create.

Metal-3 leads without enclosure at the channel
----------------------------------------------

The first full DRC of ``niprail`` reported 96 KLayout and 32 Magic errors of
metal-3 enclosure of via2, all at the leads that take the west column's pins
down to metal 1. The lead ended on the via stack's edge. It now runs 0.3 um past
the stack.

A collapsed DC point hidden in the lowest output
------------------------------------------------

At the crossing of tt, -55 C and 4.5 V, mismatch sample 17 of the regulation
bench read ``enabled = 0`` but a lowest output of 1.798 V. The point at 4.5 V
and 2.5 mA had solved, after dynamic gmin stepping failed, to VOUT = -1.2 mV
with the release clamp on, GATE at 4.0 V and FB at -0.9 mV. That state is no
equilibrium of the circuit: with FB at 0 V the pair's REF side takes the whole
16 uA tail current from GATE, which nothing at 4.0 V can supply.
The bench's list of outputs then read ``1.7993 -0.0012`` and ``compose`` took it
as one difference, 1.7981 V. Each listed value is now in parentheses, with a
test of a point below 0 V, so such a point fails the output rows as well as
``enabled``. A nodeset on GATE near VCC - 1.2 V solved that sample, but sent
three samples at ff_hot to VOUT = 0.29 V, so it was taken out again, and the
crossing samples (this one and sample 20 at ff, -55 C and 4.5 V) were listed
as pending. The collapse was ngspice's transient operating point, which runs
10 us by default once gmin and source stepping fail, and ends wherever the
hold-off nodes have got to. The regulation bench now lets that fallback run
1 ms (``optran 1 1 1 100n 1m 0``), and in the crossing run on the final
design every sample regulates at both cold crossings (see the crossing note).

False operating points of the model
-----------------------------------

The first model let the amplifier's tail current run through its 10 Mohm
output resistance with nothing to stop it, and one operating point put GATE
near 160 V. With the channel-length term written as (1 + lambda vsd), a large
reverse voltage turned the pass device's law around and gave VOUT = 55 V. GATE
is now clamped softly to VCC and VSS, and the term uses the magnitude of vsd.
The IREF pin also carries a leak of gmin, because an ideal source into a diode
that is still off left the matrix singular.

A pass-device fit pulled off by the release clamp
-------------------------------------------------

At ss_cold the first fit of the pass device's law ended on the edge of its
search grid (threshold 0.3 V, slope factor 3.0), and the model's phase margin
at 0.1 mA read 51 to 56 deg against the transistors' 75.6 deg. Below a VSG of
0.6 V the pass leaf's release clamp sinks about 0.44 mA from VOUT, which the fit
took as pass current because it used the magnitude of the current. The fit now
keeps only current in the pass device's own direction, from 1 uA to 20 mA. The
ss_cold fit is then 1.11 V and 1.77, and the phase margins agree within 2 deg.

A supervisor threshold read at the start of the ramp
----------------------------------------------------

At ss_hot and ff_hot the fitted VCC threshold came out as 0.3 mV, and the
model started 57 us before the transistors. The measure found the crossing of
OK with VCC/2 at the very start of the ramp, where both are near zero. It now
compares OK with VCC/2 + 0.1 V and looks from 150 us on, and the threshold reads
3.605 to 3.610 V there.

The model's loop gain turned to noise
-------------------------------------

Broken with the loop bench's 1 MH inductor and 1 F injection capacitor, the
model's loop gain became noise above about 20 kHz, which gave -16 deg of phase
margin at 0.1 mA in the model's check deck. The sparse solver was losing
accuracy behind the very large elements. The check and plot decks now break
the loop with 1 kH and 1 uF, and the plot decks and the fit bench, which keeps
the large elements of the transistor loop bench, set ``.option pivrel=0.1`` as
that bench does.

Feed-forward mirrors that did not mirror
----------------------------------------

The first supply-slope feed-forward at ss and 125 C moved VOUT to 1.835 V at
0.1 mA, 35 mV off, because its 1:23 output mirrors did not carry 23 times
their diode's current. A 46 um device with nf = 23 carries only 54 % of 23 two
micrometre devices, since the kit bins its models by the total width, and a
2 um wide pfet_g5v0d10v5 at L = 2 um carries three times its diode's current
at 3.7 V of drain-source voltage. Every ratio in ``niprail_boost`` is now made
of repeated unit devices, and each PMOS whose drain swings far from its
diode's has L = 4 um. The offset at 0.1 mA fell to 3.6 mV.

Feed-forward speed against its rest current
-------------------------------------------

A current mirror of a capacitor's current is only as fast as the node that
takes that current. With the feed-forward's input resting near 0.09 uA, the
SLOPE node sits behind about 270 kohm, so the 2 pF slope capacitor gives a
time constant near 0.5 us, and a 1 us supply edge at 0.1 mA, ss and 125 C
still moves VOUT from 1.61 to 2.04 V (it was 1.03 to 2.51 V without the
feed-forward). For a linear feed-forward the output rest current is the
Miller capacitance times n Vt over twice the time constant, near 22 uA for
50 ns, which the 50 uA no-load budget cannot carry. Three ways round it were
tried on the line-step cases at ss and 125 C with 1 us edges:

1. Class-AB input at 0.09 uA, outputs at about 2 uA: 1.612 to 2.035 V at
   0.1 mA and 1.690 to 1.919 V at 5 mA.
2. The input at 0.5 to 0.9 uA with most of that rest subtracted again before
   the 1:23 outputs: 1.680 to 1.943 V at 0.1 mA and 1.723 to 1.875 V at
   5 mA, but the rest at the outputs is the difference of two larger currents,
   rose to twice its design value at ff and 125 C and took the no-load
   current to 54 to 59 uA there, and the subtraction clips the input's share
   of a large edge, so the rising gain fell 17 % short.
3. A flipped voltage follower holding SLOPE: its loop sees the 2 pF slope
   capacitor on its low-impedance node, and it oscillated through the edge
   (1.633 to 2.097 V).

The first form is kept, at 0.08 uA of rest. The 1 us window rows and the
1.95 V peak row at 0.1 mA stay open with these attempts (see the pending
list).

A tail replica that ran high at no load
---------------------------------------

The load-adaptive tail's 5 um replica had its drain at a diode voltage, about
4.6 V from its source at ff and 125 C against 3.7 V for the pass device. At
L = 0.5 um in weak inversion that carried 1/88 of the pass current rather
than 1/200, and the no-load current at ff and 125 C read 50.27 uA against
50 uA. A PMOS cascode with its gate on VREF now holds the replica's drain near
2 V, and the feed-forward's rest bias was trimmed from 1.3 to 1.1 um, which
gave 48.90 uA.

Cascode stubs too close to the tail units' stubs
------------------------------------------------

The replica's cascode was first placed beside the replica where its gate stub
ran up the boost leaf's core channel next to the tail units' gate stubs, and
its drain via landed 0.3 um from a tail unit's via on the same track. The
layout configuration then failed DRC with 2 KLayout and 16 Magic metal-1
spacing errors, and a later placement with 13 metal-2 and 8 via-2 errors. The
cascode's gate now takes FALL_N, whose track lies below the core row's stubs,
the cascode sits where its drain via clears every tail via, and a metal-1 fill
closes the notches of its short gate stub. Magic's DRC of the leaf and the
layout configuration are clean.

A results row dropped without a word
------------------------------------

The README's results table is made by ``scripts/results.tcl`` from signoff's
table. The description of the device-voltage row contains ``|VGS|``, which
signoff writes as ``\|VGS\|``, and the script split that line into eleven
columns and skipped it as a non-row, so the table came out one row short with
no error. The script now splits on the column bars only and fails on any
table line that does not have eight columns, with tests of both.

Curve files written into the checkout
-------------------------------------

After the AC benches gained ``wrdata`` of their curves, ``make test`` left
``loop_curve.txt`` and ``rejection_curve.txt`` in the checkout's root, because
the bench-measure tests ran ngspice from there. Each test's deck now runs in
its own folder under ``build/tests``.

Brown-out flag slowed by the lower tail
---------------------------------------

With the pair tails cut from 1 uA to two units in series (near 0.47 uA) and
the gain stage's sink to 0.14 uA, the unit bench's step delay at ff, 125 C and
5.5 V rose from 1.21 to 1.63 us. X_OUT slews at about half the tail current,
and the 2 / 2 um gain device held X_GOOD high until X_OUT came within a few
hundred millivolts of VCC. A 1 / 1 um gain device loads X_OUT less and turns
off sooner, and the delay came back to 1.38 us there. The extracted leaf was
slower still, as a later section describes.

First DRC and LVS of the brown-out leaf
---------------------------------------

LVS of the leaf alone first found VSS and TAPB shorted, because the via stack
that dropped the VSS lane to the pairs' tap landed on pair B's TAPB gate bus.
The tap now joins the tier's VSS rail by a metal-1 strip west of the pairs. The
leaf's DRC then failed on four rules. Lone via stacks were under the metal-3
minimum area (m3.6, 18 KLayout edges), so each stack now lands on a 0.5 um
square. The mirror array's middle rows lay more than 15 um from an n-tap
(LU.3, 12 places), so a third tap runs between the two mirrors. CA and CB stood
0.5 um apart, and each bottom plate came within 1.34 um of the other's MIM
(capm.11, 94 edges in Magic), so their bottom plates now abut, as the
supervisor's do.

A leaf pin joined through a via under the minimum cut
-----------------------------------------------------

In the assembly, the metal-4 tracks from the brown-out leaf's east pins first
landed on the pins through via-3 areas 0.3 um wide. Magic's own view showed
them joined, but Magic writes no via-3 cut into an area under 0.32 um, and
signoff extracts the GDS. LVS of ``niprail_open`` found 109 nets against 103,
with the leaf's VCC, VREF, NB, TAPA, TAPB and EN_H open. The via areas are now
0.8 um wide and ``niprail_open`` matches.

Brown-out flag too slow on the extracted leaf
---------------------------------------------

The unit bench run on the drawn leaf's extraction, with the testbench's include
pointed at that netlist, gave step delays of 2.1 to 3.3 us over the five
points, against 1.0 to 1.4 us on the schematic and a budget of 2 us. X_OUT
carried 41 fF of wiring, 18 fF of it to X_MIR along neighbouring lanes and
buses, and it slews on about half the 0.47 uA tail over most of VCC. Its lane
now keeps its distance from X_MIR, its buses and the pair's X_OUT line reach
only as far as they must (25 fF), MXCLAMP holds X_OUT within 1 to 2 V of
MXGAIN's trip while the tap is high, and MXSINK grew from 2 to 3 um to pull
X_GOOD down faster. The extracted delays are 1.32 to 1.71 us, and the
schematic's thresholds moved by less than 0.3 mV.

Current limit below its floor
-----------------------------

The first current limit set the replica MLIMIT against two 5 / 1 um units on
NB. Each unit carries only 1.2 to 1.8 uA over the corners, so the short
current settled at 4.0 to 5.1 mA on the schematic, under the 7.5 mA floor.
Five units set it at 12.5 to 16.0 mA on the extraction.

Limit threshold spread by short reference units
-----------------------------------------------

Three reference units at L = 0.5 um gave 18.0 to 36.9 mA, over 25 mA at ff and
125 C. At that length the units no longer track the 13 / 4 um bias unit, and
their current spread 2.3 times over the corners. At L = 1 um the spread is 1.4
times. A replica at L = 1 um was also tried to cut its mismatch, but it no
longer tracked the pass device at L = 0.5 um (1.35 to 1.58 times the corner
spread), so MLIMIT keeps the pass device's length.

Supply stack driven below VSS at enable
---------------------------------------

With an accurate integration, the device-voltage check read 6.7 V across the
supervisor's lowest stack pair at the late enable. MSEN closed the stack's
foot in 20 ns, which swung the gates of the 20 um long devices by 3 V, and the
kit's quasi-static models drew their channel charge from the middle node, which
fell several volts below VSS. MSEN is gone and the stack runs while disabled
(0.2 uA). See ``doc/attempts/gate_oxide_stack.md``.

A brown-out bench that crawled
------------------------------

The brown-out bench on the extracted regulator, with the current limit in
place, ran for more than 20 minutes where the schematic took 8 s. Two causes
added up. The trapezoidal rule rang on the flags once the current limit held
VOUT, and the pull-down's expression squared its argument with ``^``, which
ngspice's HSPICE compatibility mode evaluates differently for a negative base.
The bench now integrates with Gear and multiplies the argument by itself. It
runs in about 13 s at a corner.

The model bench lost every figure to one planted fault
------------------------------------------------------

With the brown-out comparison added, the planted fault that moves the
schematic divider's feedback tap no longer reached ``model_agreement``. The
model, fitted from the faulted divider, regulated about 6 % high, so its VOUT
never crossed BO_B's threshold on the bench's ramp, the measure failed, and the
failed deck voided the whole model bench at every corner. The brown-out decks
now run after the other figures are printed, and when they fail only
``brownout_error_mv`` is left out, so its row fails for want of a value and the
other model rows still judge the run.

Flags driven below VSS in the device-voltage bench
--------------------------------------------------

The first stress runs with the comparators placed left BO_A and BO_B unloaded.
As a flag cleared, its output node, with nothing but its own junctions on it,
was pulled 0.13 to 0.15 V below VSS by the gate edges in its NAND, which read as
5.63 V at ss_hot and 5.65 V at ff_hot across the NAND's PMOS. The bench now
loads each flag with 0.5 pF, as the other benches do. At ss_hot the flag then
dips 16 mV below VSS (5.516 V), and at ff_hot the worst device is no longer a
flag's.

The model's full-load margin off by the comparators' gates
----------------------------------------------------------

Once the comparators sat on the divider's taps, the model bench's phase-margin
agreement at 5 mA read 6.4 deg against its 5 deg row. The fit measured the
divider's delay at FB on the divider alone, and the comparators' input gates on
the taps raise that delay several times over (to 13 to 16 ns with the wiring in
the CI run's fit). The divider deck now carries the comparators on its taps,
biased from the unit row, and the agreement is 1.6 deg at worst.

Current limit below full load with fast NMOS and slow PMOS devices
------------------------------------------------------------------

The limit compares the PMOS replica MLIMIT with five NMOS threshold units
mirrored from the bias diode. Each ratio tracks the corners where both device
types move together, but not a skew of the NMOS against the PMOS: with fast
NMOS and slow PMOS devices at -55 C the threshold units carry less and the
replica more, so the limit falls below the 5 mA load and the output leaves its
window before full load (runs of the extracted regulator at the kit's fs
corner, recorded as E1 in the design review). The sign-off corners and the
crossing run hold no such skew, so no bench showed it. Not fixed in the
circuit: the datasheet claims the window at the typical, slow and fast corners
only, and its short-circuit section names the case.

Select edges that lift VOUT and stress the switch inverters
-----------------------------------------------------------

Raising SEL_A or SEL_B connects the pin's load, held at VSS while deselected,
to TAPA or TAPB one divider unit above FB. The charge shared pulls FB down for
tens of nanoseconds, the amplifier raises the pass current, and the 200 pF rail
rises by an amount that grows with the load: at 5 mA past the window with one
select, and past the 1.95 V rating with both. The same edge pulls the control
leaf's switch-gate node below VSS, which puts more than 5.5 V across the gate of
the inverter that it drives (E1 in the design review, extracted). The
regulator bench raises its selects at 0.1 mA and the stress bench does not
toggle them, so neither showed it. Not fixed in the circuit: the datasheet tells
the integrator to change the selects while the core draws little current, and
the pending row ``gate_oxide`` names the select edges.
