# Feed-forward with a faster input and its rest subtracted

The input pair MFOLLOW and MSENSE was made 5 and 10 units wide (0.45 and
0.9 uA of rest), and all but one unit of that rest was subtracted again, by
PMOS and NMOS unit sources, before the 1:23 output mirrors, so that the
outputs kept about 2 uA of rest. Same cases and runs as the first attempt, on
the schematic at ss, 4.5 V, 125 C.

| Input units | 0.1 mA, lowest | 0.1 mA, highest | 5 mA, lowest | 5 mA, highest |
|---|---|---|---|---|
| 5 | 1.671 V | 1.958 V | 1.713 V | 1.890 V |
| 10 | 1.680 V | 1.943 V | 1.723 V | 1.875 V |

The faster input helps, but the rest at the outputs is the difference of two
currents ten times larger. At ff, 125 C and no load it came out at twice its
design value, and the no-load current rose to 54 to 59 uA against the 50 uA
row. The subtraction also clips the input's own rest out of a large edge, so
the rising gain fell 17 % short of the Miller current, and unequal rising and
falling gains set the output 18 mV low at 0.1 mA. The form was not kept.
