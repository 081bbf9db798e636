* stage_dirty: as stage_clean, one pair finger at l=0.15
.subckt stage OUTA OUTB INA INB TAIL VSS
XP1 OUTA INA OUTB INB TAIL VSS pair
XP2 OUTB INB OUTA INA TAIL VSS pair
XR OUTA OUTB VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.12
.ends stage

.subckt pair DA GA DB GB S SUB
XA DA GA S SUB sky130_fd_pr__nfet_01v8_lvt w=2
+ l=0.5
XB DB GB S SUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends pair
