* trim_2: one side of R2's trim bank, a fixed part and five
* segments of 16 to 1 LSB from FAR to VG, each segment shorted by an nfet_01v8_lvt
* when its bit is high. Written by design/schematics.tcl from design/banks.tcl; do not edit.
.subckt trim_2 FAR VG B0 B1 B2 B3 B4 VSS
XRF FAR N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=109.105
XRS16 N1 N2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=79.470
XM4 N1 B4 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35
XRS8 N2 N3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.780
XM3 N2 B3 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35
XRS4 N3 N4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19.935
XM2 N3 B2 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35
XRS2 N4 N5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.015
XM1 N4 B1 N5 VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35
XRS1 N5 VG VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.055
XM0 N5 B0 VG VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35
.ends trim_2
