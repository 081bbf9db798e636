* c1_a: 21 cap_unit plates of C1 for each side, P and N, in a
* 6x7 centroid array in a ptap ring. Written by design/schematics.tcl from design/banks.tcl;
* do not edit.
.subckt c1_a P_TOP P_BOT N_TOP N_BOT VSS
XCP0 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP1 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP2 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP3 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP4 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP5 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP6 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP7 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP8 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP9 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP10 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP11 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP12 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP13 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP14 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP15 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP16 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP17 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP18 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP19 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP20 P_TOP P_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN0 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN1 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN2 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN3 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN4 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN5 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN6 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN7 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN8 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN9 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN10 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN11 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN12 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN13 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN14 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN15 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN16 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN17 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN18 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN19 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN20 N_TOP N_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends c1_a
