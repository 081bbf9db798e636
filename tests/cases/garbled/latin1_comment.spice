* one resistor unit at 27 °C
.subckt res_r1c1 A B VSS
XR A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
.ends res_r1c1
