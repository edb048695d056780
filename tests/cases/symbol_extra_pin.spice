* niprail with a pin that the symbol has no direction for

.subckt niprail VCC VSS VOUT VREF IREF EN SEL_A SEL_B TAP_A TAP_B
+ VBIAS
.ends niprail
