* ppair_long: two pfet_01v8_lvt fingers A and B on one source, 2 um by 2 um each, own n-well
.subckt ppair_long DA GA DB GB S SUB
XA DA GA S SUB sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XB DB GB S SUB sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends ppair_long
