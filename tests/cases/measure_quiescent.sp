* quiescent measures: 44 uA from VCC and 1 uA at IREF; shut down, 0.3 uA and 0.05 uA; 5.15 mA from VCC, 2 uA at IREF and 5 mA of load at full load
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
Isupply_full 0 vcc_full 5.15m
Vmeter_full vcc_full 0 0
Iref_full 0 iref_full 2u
Viref_full iref_full 0 0
Iload_full 0 vout_full 5m
Vload_full vout_full 0 0
.end
