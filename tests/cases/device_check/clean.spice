* clean: one of each allowed device
.subckt clean A B G VSS VDD
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XP A G B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XR A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
XC A B sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends clean
