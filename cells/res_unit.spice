* res_unit: one res_xhigh_po unit, 0.35 um wide, 8.34 um of drawn body
.subckt res_unit A B SUB
XR A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=8.5
.ends res_unit
