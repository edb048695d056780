# Slow connection of the bias mirror gate at enable

At ff_hot the worst device was the supervisor's MDSW at the late enable.
When EN_H rises, MPass joins NBIAS (the IREF diode and four detector units)
to NB (the gates of some forty bias units, near 3 pF, held at VSS while
disabled). NBIAS falls from 0.68 to 0.13 V by charge sharing, and the
detector units' gate-drain capacitance pulls DETECT to 128 mV below VSS and
NOBIAS to 50 mV below VSS, while EN_REF sits at VCC. The schematic stress run
at ff_hot with Gear and reltol=1e-4 read 5.6227 V on MDSW.

MPass was made a slow switch (W 0.42 um, L 20 um, near 0.4 Mohm), so that
NB charges over about a microsecond with IREF filling NBIAS meanwhile. In
the same schematic run the supervisor's nodes stayed within the rails and the
worst gate oxide fell to 5.5326 V. The next devices were then:

| Device | Figure | Cause |
|---|---|---|
| pass leaf MIP and MREP | 5.5326 V | SENSE 33 mV below VSS as EN_B falls |
| control leaf MAQN and MAON1 | 5.5163 V | A_REQ_N 16 mV below VSS at the same edge |

Every node beside an enable switch is moved beyond a rail by tens of
millivolts as EN_H and EN_B swing 5.5 V in nanoseconds, and at VCC = 5.5 V
any such node puts more than 5.5 V across an oxide. The change was not kept,
because a 20 um device does not fit the bias leaf's switch column and the
row stays missed with it.
