* pmirror_finger: one pfet_01v8_lvt mirror finger, 2 um by 1 um, source on the bottom rail, own n-well
.subckt pmirror_finger D G S SUB
XM D G S SUB sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends pmirror_finger
