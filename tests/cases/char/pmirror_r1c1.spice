* the pmirror 1x1 array in the form Magic extracts it, the device and one wiring capacitor
.subckt pmirror_r1c1 D G S NW
X0 S G D NW sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Cw0 D G 1.1e-16
.ends pmirror_r1c1
