* nokit_cell_1, extracted by Magic
.subckt nokit_cell_1 A ISO VGND VNB VPB VPWR X
X0 VGND A a_n VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 X a_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=1.8 w=0.65 l=0.15
X2 x_pu a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.2 ps=2.5 w=1 l=0.15
Cw0 A x_pu 2.78e-18
.ends
