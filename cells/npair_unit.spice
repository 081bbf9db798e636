* npair_unit: two nfet_01v8_lvt fingers A and B on one source, 2 um by 0.5 um each
.subckt npair_unit DA GA DB GB S SUB
XA DA GA S SUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XB DB GB S SUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends npair_unit
