* cap_unit: one cap_mim_m3_1 plate, 7 um by 7 um
.subckt cap_unit TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends cap_unit
