Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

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
