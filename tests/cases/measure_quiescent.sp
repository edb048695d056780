* quiescent measures: 44 uA from VCC and 1 uA at IREF
Isupply 0 vcc 44u
Vmeter vcc 0 0
Iref 0 iref 1u
Viref iref 0 0
Vout vout 0 1.8
.end
