* regulator measures: the output node is missing
Vtapa tap_a 0 1.2667
Vtapb tap_b 0 1.3333
Iref 0 iref 1u
Viref iref 0 0
.end
