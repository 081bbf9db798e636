* the ppair 1x1 array in the form Magic extracts it, devices and one wiring capacitor
.subckt ppair_r1c1 DA GA DB GB S NW
X0 S GA DA NW sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 DB GB S NW sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
Cw0 DA GA 7e-17
.ends ppair_r1c1
