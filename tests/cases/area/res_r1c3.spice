* res_r1c3, written by hand in the tiler's form

* res_unit: one res_xhigh_po unit, 0.35 um wide, 8.34 um of drawn body
.subckt res_unit A B SUB
XR A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=8.5
.ends res_unit

.subckt res_r1c3 A_A A_B B_A B_B VSS
X0 B_A B_s1 VSS res_unit
X1 A_A A_B VSS res_unit
X2 B_B B_s1 VSS res_unit
.ends res_r1c3
