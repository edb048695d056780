* niprail Miller capacitor
.subckt niprail_miller TOP BOT
* 20 cap_mim_m3_1 units of 30 x 30 um, near 36 pF; top plate on the amplifier output
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC16 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC17 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC18 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC19 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC20 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends niprail_miller
