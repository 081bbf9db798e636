* pmirror_long: one pfet_01v8_lvt mirror finger, 2 um by 4 um, source on the bottom rail, own n-well
.subckt pmirror_long D G S SUB
XM D G S SUB sky130_fd_pr__pfet_01v8_lvt w=2 l=4
.ends pmirror_long
