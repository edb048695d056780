* wiring reader case: a capacitor whose value is no number

.subckt top GATE VOUT VSS
C1 GATE VOUT 1.5p
C2 GATE VSS nan
.ends top
