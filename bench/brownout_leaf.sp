* niprail brown-out leaf supply bench

* reference through 10 kohm, IREF into one bias unit for NB
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iref 0 nb 1u
XMB nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* pair tails as the unit row draws them, two units in series each
XMTA1 taila nb tailam 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMTA2 tailam nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMTB1 tailb nb tailbm 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMTB2 tailbm nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=13 L=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* supply metered; VOUT at 1.8 V, then 1.56 V, then 1.8 V again
Vcc vcc_src 0 {vdd}
Vmeter vcc_src vcc 0
Ven en 0 PWL(0 0 5u 0 5.01u {vdd})
Vout vout 0 PWL(0 1.8 60u 1.8 61u 1.56 120u 1.56 121u 1.8 200u 1.8)

* each tap is the divider's Thevenin equivalent
Ea ta 0 vout 0 {19/27}
Eb tb 0 vout 0 {20/27}
Ra ta tapa 37.5k
Rb tb tapb 34.6k
Ctapa tapa 0 0.5p
Ctapb tapb 0 0.5p
Cboa bo_a 0 0.5p
Cbob bo_b 0 0.5p
xdut vcc 0 vref tapa tapb nb en taila tailb bo_a bo_b niprail_brownout

.control
set num_threads=1
tran 0.1u 200u
* supply current with the flags low, with both flags high, and at most
meas tran running_a avg i(vmeter) from=40u to=60u
meas tran flagged_a avg i(vmeter) from=100u to=120u
meas tran again_a avg i(vmeter) from=180u to=200u
meas tran bo_a_low max v(bo_a) from=40u to=60u
meas tran bo_b_high min v(bo_b) from=100u to=120u
let running_ua = 1e6*max(running_a, again_a)
let flagged_ua = 1e6*flagged_a
let current_ua = max(running_ua, flagged_ua)
print running_ua flagged_ua current_ua bo_a_low bo_b_high
.endc
.end
