# Feed-forward with a flipped voltage follower at the input

The SLOPE node was held by a flipped voltage follower: a follower with a
0.09 uA source on its drain, which drives a sink on SLOPE, and the rising
mirror taken from that sink's gate. A second device on the follower's gate
took the falling edges into the falling mirror, as MFOLLOW does now. Same cases and runs as the first attempt, on the schematic at ss,
4.5 V, 125 C.

| Load | Lowest VOUT | Highest VOUT |
|---|---|---|
| 0.1 mA | 1.633 V | 2.097 V |
| 5 mA | 1.699 V | 1.911 V |

The follower's loop has the 2 pF slope capacitor on its low-impedance node
and its high-impedance node near 50 fF, two poles close together near
1 MHz, and the output current swung between 7 and 60 uA with a 0.3 us
period through every edge. A compensation capacitor large enough to make
the high-impedance node dominant would have slowed the loop below the edge
it must follow, so the form was not kept.
