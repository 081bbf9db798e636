* one resistor unit, as the tiler emits it
.subckt res_r1c1 A B VSS
XR A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
.ends res_r1c1
