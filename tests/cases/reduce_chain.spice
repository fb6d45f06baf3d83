* chain, extracted by Magic
.subckt chain A B VSS G
X0 a_10_20# A VSS sky130_fd_pr__res_xhigh_po_1p41 l=17
X1 a_10_20# a_30_20# VSS sky130_fd_pr__res_xhigh_po_1p41
+ l=17
X2 B a_30_20# VSS sky130_fd_pr__res_xhigh_po_1p41 l=17
X3 B m1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=17
X4 m1 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=17
X5 B tap VSS sky130_fd_pr__res_xhigh_po_1p41 l=17
X6 tap VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=17
X7 A tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X8 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=17
X10 G G VSS sky130_fd_pr__res_xhigh_po_1p41 l=17
X9 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 a_10_20# VSS 3f
Cw1 VSS a_30_20# 6e-15
Cw2 a_10_20# m1 1.2f
Cw3 A VSS 10f
.ends chain
