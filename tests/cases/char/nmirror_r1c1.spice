* the nmirror 1x1 array in the form Magic extracts it, the device and one wiring capacitor
.subckt nmirror_r1c1 D G S VSS
X0 S G D VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Cw0 D G 1.1e-16
.ends nmirror_r1c1
