* 64 capacitor units in parallel, in the form Magic extracts
.subckt cap_plate_r8c8 TOP BOT VSS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X2 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X3 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X4 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X5 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X6 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X7 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X8 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X9 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X10 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X11 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X12 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X13 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X14 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X15 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X16 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X17 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X18 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X19 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X20 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X21 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X22 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X23 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X24 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X25 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X26 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X27 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X28 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X29 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X30 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X31 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X32 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X33 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X34 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X35 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X36 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X37 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X38 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X39 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X40 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X41 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X42 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X43 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X44 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X45 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X46 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X47 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X48 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X49 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X50 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X51 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X52 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X53 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X54 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X55 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X56 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X57 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X58 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X59 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X60 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X61 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X62 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X63 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 BOT TOP 1.85e-13
Cw1 BOT VSS 1.0e-13
Cw2 TOP VSS 3.6e-14
.ends cap_plate_r8c8
