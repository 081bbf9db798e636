* 64 resistor units in series, in the form Magic extracts
.subckt res_string_r8c8 A B VSS
X0 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X1 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X2 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X3 n3 n4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X4 n4 n5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X5 n5 n6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X6 n6 n7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X7 n7 n8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X8 n8 n9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X9 n9 n10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X10 n10 n11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X11 n11 n12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X12 n12 n13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X13 n13 n14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X14 n14 n15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X15 n15 n16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X16 n16 n17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X17 n17 n18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X18 n18 n19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X19 n19 n20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X20 n20 n21 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X21 n21 n22 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X22 n22 n23 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X23 n23 n24 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X24 n24 n25 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X25 n25 n26 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X26 n26 n27 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X27 n27 n28 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X28 n28 n29 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X29 n29 n30 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X30 n30 n31 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X31 n31 n32 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X32 n32 n33 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X33 n33 n34 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X34 n34 n35 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X35 n35 n36 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X36 n36 n37 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X37 n37 n38 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X38 n38 n39 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X39 n39 n40 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X40 n40 n41 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X41 n41 n42 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X42 n42 n43 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X43 n43 n44 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X44 n44 n45 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X45 n45 n46 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X46 n46 n47 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X47 n47 n48 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X48 n48 n49 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X49 n49 n50 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X50 n50 n51 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X51 n51 n52 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X52 n52 n53 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X53 n53 n54 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X54 n54 n55 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X55 n55 n56 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X56 n56 n57 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X57 n57 n58 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X58 n58 n59 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X59 n59 n60 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X60 n60 n61 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X61 n61 n62 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X62 n62 n63 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X63 n63 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
Cw0 A VSS 4.1e-16
Cw1 B VSS 4.0e-16
Cw2 VSS n1 7.6e-16
.ends res_string_r8c8
