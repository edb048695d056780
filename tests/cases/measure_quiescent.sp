* quiescent measures: 44 uA from VCC and 1 uA at IREF; shut down, 0.3 uA and 0.05 uA
Isupply 0 vcc 44u
Vmeter vcc 0 0
Iref 0 iref 1u
Viref iref 0 0
Vout vout 0 1.8
Isupply_off 0 vcc_off 0.3u
Vmeter_off vcc_off 0 0
Iref_off 0 iref_off 0.05u
Viref_off iref_off 0 0
Vout_off vout_off 0 0.01
.end
