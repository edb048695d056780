# Device voltages with Gear integration

The `stress` bench first ran with ngspice's default trapezoidal rule. On the
extracted regulator at ff_hot it read 6.4356 V from gate to drain on the
control leaf's MBRN2, whose drain B_REQ_MID is the floating middle node of a
NAND stack. That node is set by the gate charge of MBRN1 when EN_H rises,
and one trapezoidal step across the edge made it ring. The same case gave
4.63 to 4.67 V with Gear integration, with a 5 ns step limit, or with
trtol=1, so the peak was a property of the integration and not of the
circuit.

With Gear integration (`.options method=gear`), the extracted runs at tt and
ff_hot (signoff sim, bench stress) read:

| Corner | Worst gate oxide | Device, node and time |
|---|---|---|
| tt | 5.5007 V | supervisor MIN and MIP, gate ABOVE 0.7 mV above VCC, 0.39 us after the 1 us rise of VCC |
| ff_hot | 5.5995 V | supervisor MDSW, gate EN_REF at VCC, source DETECT 94 mV below VSS, at the late enable |

Gear was kept, with reltol=1e-4 added later, because the default tolerance
stepped over the enable edge in one 40 ns step. With trtol=1 instead, the
trapezoidal rule read 10.48 V at tt on the supervisor's supply stack, which
the next attempt traces to the stack itself.
