# Feed-forward with a class-AB input at 0.09 uA

The supply-slope feed-forward as built: one 30 x 30 um MIM unit from VCC into
the SLOPE node, held by MFOLLOW and MSENSE at a rest current near 0.09 uA a
side, and mirrored 1:1 then 1:23 into GATE. The line-step cases with 1 us
edges (4.5 to 5.5 V and back) were run on the schematic leaves at ss, 4.5 V,
125 C with ngspice, one deck per case.

| Load | Lowest VOUT | Highest VOUT |
|---|---|---|
| 0.1 mA | 1.612 V | 2.035 V |
| 5 mA | 1.690 V | 1.919 V |

The feed-forward's output reaches the Miller current only after about 0.3 to
0.5 us, because the SLOPE node sits behind about 270 kohm at that rest
current and the 2 pF capacitor makes a 0.5 us time constant with it. At
0.1 mA the pass device is in weak inversion, so the gate's lag of 50 mV in
that time doubles its current and VOUT rises to 2.04 V. This form was kept,
with the rest trimmed to 0.08 uA for the no-load budget; the extracted run of
the final design gives 2.06 V at ss_hot.
