* nmirror_finger: one nfet_01v8_lvt mirror finger, 2 um by 1 um, source on the bottom rail
.subckt nmirror_finger D G S SUB
XM D G S SUB sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends nmirror_finger
