* pdummy: one pfet_01v8_lvt finger, 2 um by 0.5 um, gate, source and drain on TIE, own n-well
.subckt pdummy TIE SUB
XD TIE TIE TIE SUB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
.ends pdummy
