* jorel_lsbuf_lh_cmls_1, first cut, written in the form that signoff extract
* gives: X lines with the drawn diffusion areas, lower-case inner nets and
* wiring capacitors, which the check passes over
.subckt jorel_lsbuf_lh_cmls_1 A VDDL VGND VNB VPB VPWR X
X0 x_n_pu A x_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0735 pd=0.77 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 X x_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 VGND A x_n VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 a_h a_n a_h_pu VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0735 ps=0.77 w=0.42 l=0.15
X4 a_n A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X5 VGND a_n a_h VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0735 ps=0.77 w=0.42 l=0.15
X6 X x_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X7 a_n A VDDL VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X8 a_h_pu x_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0735 pd=0.77 as=0.1092 ps=1.36 w=0.42 l=0.15
X9 VPWR a_h x_n_pu VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0735 ps=0.77 w=0.42 l=0.15
X10 a_h x_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0735 pd=0.77 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A VDDL 1e-16
Cw1 A VGND 1e-16
Cw2 A VNB 1e-16
Cw3 A VPB 1e-16
Cw4 A VPWR 1e-16
Cw5 A a_h 1e-16
Cw6 A a_n 1e-16
Cw7 A x_n 1e-16
.ends jorel_lsbuf_lh_cmls_1
