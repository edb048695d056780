* niprail wire-load estimates

* Each subcircuit loads one leaf's port nets with its estimated wiring and is
* instantiated beside that leaf only while the leaf has no drawn layout.
* Signal nets carry 10 fF of metal-2 routing, the long nets across the array more.

.subckt niprail_bias_wires IREF NBIAS NB EN_REF EN_H EN_B VSS
Ciref IREF VSS 20f
Cnbias NBIAS VSS 15f
Cnb NB VSS 30f
Cenref EN_REF VSS 10f
Cenh EN_H VSS 10f
Cenb EN_B VSS 10f
.ends niprail_bias_wires

.subckt niprail_amp_wires VCC VSS FB REF OUT NB
Cfb FB VSS 10f
Cref REF VSS 10f
Cout OUT VSS 30f
Cnb NB VSS 10f
.ends niprail_amp_wires

.subckt niprail_pass_wires VCC VSS GATE VOUT NB EN_H EN_B
Cgate GATE VSS 50f
Cvout VOUT VSS 100f
Cnb NB VSS 10f
Cenh EN_H VSS 20f
Cenb EN_B VSS 20f
.ends niprail_pass_wires

.subckt niprail_divider_wires VOUT FB TAPA TAPB VSS NB EN_H
Cfb FB VSS 20f
Ctapa TAPA VSS 20f
Ctapb TAPB VSS 20f
Cnb NB VSS 20f
Cenh EN_H VSS 10f
.ends niprail_divider_wires

.subckt niprail_miller_wires TOP BOT
Ctop TOP BOT 20f
.ends niprail_miller_wires

.subckt niprail_supervisor_wires VCC VSS VREF NBIAS EN_REF OK
Cvref VREF VSS 20f
Cnbias NBIAS VSS 20f
Cenref EN_REF VSS 10f
Cok OK VSS 10f
.ends niprail_supervisor_wires

.subckt niprail_control_wires VCC VSS EN OK SEL_A SEL_B TAPA TAPB TAP_A TAP_B EN_REF EN_H EN_B
Cen EN VSS 10f
Cok OK VSS 10f
Csela SEL_A VSS 10f
Cselb SEL_B VSS 10f
Ctapa TAPA VSS 20f
Ctapb TAPB VSS 20f
Ctap_a TAP_A VSS 20f
Ctap_b TAP_B VSS 20f
Cenref EN_REF VSS 10f
Cenh EN_H VSS 30f
Cenb EN_B VSS 30f
.ends niprail_control_wires

* Supply and output straps between the pass device and the pins: metal 4,
* 10 um wide and 200 um long, near 1 ohm. The divider senses VOUT at the pin,
* so the output strap sits inside the loop.
.subckt niprail_straps VCC VCC_PASS VOUT VOUT_PASS
Rvcc VCC VCC_PASS sky130_fd_pr__res_generic_m4 w=10 l=200
Rvout VOUT_PASS VOUT sky130_fd_pr__res_generic_m4 w=10 l=200
.ends niprail_straps
