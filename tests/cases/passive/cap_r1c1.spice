* one capacitor unit with wiring between the plates, as Magic extracts it
.subckt cap_r1c1 TOP BOT VSS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 BOT TOP 9.3838e-16
Cw1 BOT VSS 2.75358e-15
Cw2 TOP VSS 2.417e-16
.ends cap_r1c1
