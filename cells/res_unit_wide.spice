* res_unit_wide: one res_xhigh_po unit, 0.69 um wide, 2.96 um of drawn body, Rin1's 1 LSB segment
.subckt res_unit_wide A B SUB
XR A B SUB sky130_fd_pr__res_xhigh_po_0p69 l=3.12
.ends res_unit_wide
