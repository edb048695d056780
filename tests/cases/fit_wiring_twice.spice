* wiring reader case: one subcircuit defined twice, the second time with more capacitance

.subckt top GATE VOUT VSS
C1 GATE VOUT 1.5p
.ends top

.subckt top GATE VOUT VSS
C1 GATE VOUT 3p
.ends top
