* nokit_cell_1
.subckt nokit_cell_1 A ISO VGND VNB VPB VPWR X
X0 VGND A a_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
