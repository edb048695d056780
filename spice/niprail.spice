* niprail regulator

* Loop-break view: the amplifier's feedback gate is the pin FBG, and the
* divider's feedback tap is the pin FB. The regulator closes them.
.subckt niprail_open VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B FB FBG
xbias IREF NBIAS NB EN_REF EN_H EN_B VSS niprail_bias
xamp VCC_PASS VSS FBG VREF GATE NB niprail_amp
xpass VCC_PASS VSS GATE VOUT_PASS NB EN_H EN_B niprail_pass
xdiv VOUT FB TAPA TAPB VSS NB EN_H niprail_divider
xmiller GATE VOUT niprail_miller
xsup VCC VSS VREF NBIAS EN_REF OK niprail_supervisor
xctl VCC VSS EN OK SEL_A SEL_B TAPA TAPB TAP_A TAP_B EN_REF EN_H EN_B niprail_control
xstraps VCC VCC_PASS VOUT VOUT_PASS niprail_straps
xwbias IREF NBIAS NB EN_REF EN_H EN_B VSS niprail_bias_wires
xwamp VCC_PASS VSS FBG VREF GATE NB niprail_amp_wires
xwpass VCC_PASS VSS GATE VOUT_PASS NB EN_H EN_B niprail_pass_wires
xwdiv VOUT FB TAPA TAPB VSS NB EN_H niprail_divider_wires
xwmiller GATE VOUT niprail_miller_wires
xwsup VCC VSS VREF NBIAS EN_REF OK niprail_supervisor_wires
xwctl VCC VSS EN OK SEL_A SEL_B TAPA TAPB TAP_A TAP_B EN_REF EN_H EN_B niprail_control_wires
.ends niprail_open

.subckt niprail VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B
xcore VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B FB FB niprail_open
.ends niprail
