* nmirror_long: one nfet_01v8_lvt mirror finger, 2 um by 4 um, source on the bottom rail
.subckt nmirror_long D G S SUB
XM D G S SUB sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends nmirror_long
