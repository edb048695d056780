# Supervisor supply stack without a foot switch

The supervisor divides VCC by three in a stack of six long pfet_g5v0d10v5
devices (W 0.5 um, L 20 um). An nfet switch, MSEN, closed the stack's foot to
VSS with EN_REF, so that the stack drew nothing while disabled. When MSEN
closed, the foot fell by about 3 V in 20 ns. With an accurate integration,
the middle node MID3 of the lowest pair then fell several volts below VSS,
although MS3A would conduct from TAP long before that. The supervisor alone
at tt, 5 V and 27 C, with EN_REF rising in 20 ns, gave these minima of MID3:

| Integration | MID3 minimum |
|---|---|
| trapezoidal | -11.9 V |
| Gear | -12.1 V |
| trapezoidal, 0.05 ns step limit | -14.4 V |

A slower EN_REF edge only shrank it: -7.6 V at 0.2 us, -2.6 V at 1 us and
+1.50 V (no dip) at 5 us. A 20 um channel cannot form in nanoseconds, and
the kit's quasi-static models draw the channel charge from the terminals at
once, so the dip is a model artefact of a fast edge on a long gate. It still
makes the device-voltage figure meaningless.

MSEN was removed and the foot tied to VSS, so the stack never sees an edge
at enable. The stack now draws about 0.2 uA while disabled. The shutdown
current rose from 0.046 to 0.214 uA at ff_hot and to 0.106 uA at tt
(extracted, quiescent bench), inside the 1 uA row. The start-up rows did
not move (extracted, tt and ff_hot). This change was kept. The stress
figures after it are those of the Gear attempt.
