* the npair 1x1 array in the form Magic extracts it, devices and one wiring capacitor
.subckt npair_r1c1 DA GA DB GB S VSS
X0 S GA DA VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
Cw0 DA GA 7e-17
.ends npair_r1c1
