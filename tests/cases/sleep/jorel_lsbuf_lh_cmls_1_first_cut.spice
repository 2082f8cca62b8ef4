* jorel_lsbuf_lh_cmls_1_first_cut: the first-cut shifter, as committed before
* the keeper on X_N, in ngspice form. Each device carries the diffusion of the
* drawn cell: W by 0.26 um on a side that holds a contact, W by 0.175 um on a
* series node without one, and their perimeters. The netlist holds no
* parasitic capacitor. Without these areas the junction leakage that holds X_N
* at 0.617 V in sleep is missing, and the schematic settles in the designed
* state.
.subckt jorel_lsbuf_lh_cmls_1_first_cut A VDDL VGND VNB VPB VPWR X
XA_lo_nmos A_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
XA_lo_pmos A_N A VDDL VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.26 ps=2.52
XA_nmos X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
XA_pmos X_N A X_N_PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0735 ps=0.77
XA_H_pmos X_N_PU A_H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0735 pd=0.77 as=0.1092 ps=1.36
XX_N_keep_nmos A_H X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0735 pd=0.77 as=0.1092 ps=1.36
XA_N_nmos A_H A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0735 pd=0.77 as=0.1092 ps=1.36
XX_N_pmos A_H_PU X_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0735 pd=0.77 as=0.1092 ps=1.36
XA_N_pmos A_H A_N A_H_PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0735 ps=0.77
XX_N_out_nmos X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.169 ps=1.82
XX_N_out_pmos X X_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.26 ps=2.52
.ends
