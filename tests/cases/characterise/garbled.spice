* nokit_cell_1
.subckt nokit_cell_1 A ISO VGND VNB VPB VPWR X
X0 VGND A a_n VNB
.ends
