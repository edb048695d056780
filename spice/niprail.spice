* niprail regulator

* Supply and output straps between the pins and the pass device, drawn in
* metal 4 (about 0.92 ohm each). The divider senses VOUT at the pin, so the
* output strap sits inside the loop.
.subckt niprail_straps VCC VCC_PASS VOUT VOUT_PASS
Rvcc VCC VCC_PASS sky130_fd_pr__res_generic_m4 w=10 l=200
Rvout VOUT_PASS VOUT sky130_fd_pr__res_generic_m4 w=10 l=200
.ends niprail_straps

* Loop-break view: the amplifier's feedback gate is the pin FBG, and the
* divider's feedback tap is the pin FB. The regulator closes them.
.subckt niprail_open VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B BO_A BO_B FB FBG
xbias IREF NBIAS NB EN_REF EN_H EN_B VSS niprail_bias
xunits NBIAS NB TAIL VOUT DETECT VSS niprail_units
xamp VCC_PASS VSS FBG VREF GATE TAIL niprail_amp
xpass VCC_PASS VSS GATE VOUT_PASS NB EN_H EN_B CLAMP niprail_pass
xdiv VOUT FB TAPA TAPB VSS EN_H niprail_divider
xmiller GATE VOUT niprail_miller
xsup VCC VSS VREF NBIAS EN_REF OK DETECT niprail_supervisor
xctl VCC VSS EN OK SEL_A SEL_B TAPA TAPB TAP_A TAP_B EN_REF EN_H EN_B niprail_control
xstraps VCC VCC_PASS VOUT VOUT_PASS niprail_straps
xboost VCC_PASS VSS GATE TAIL NB niprail_boost
xbrownout VCC VSS VREF TAPA TAPB NB EN_H BO_A BO_B niprail_brownout
.ends niprail_open

.subckt niprail VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B BO_A BO_B
xcore VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B BO_A BO_B FB FB niprail_open
.ends niprail
