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
