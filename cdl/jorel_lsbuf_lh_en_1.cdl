* jorel_lsbuf_lh_en_1: written by the JOREL retargeter from the retargeted circuit
.SUBCKT jorel_lsbuf_lh_en_1 A ISO VDDL VGND VNB VPB VPWR X
*.PININFO A:I ISO:I VDDL:B VGND:B VNB:B VPB:B VPWR:B X:O
MA_lo_nmos A_N A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MA_lo_pmos A_N A VDDL VPB pfet_01v8_hvt m=1 w=1 l=0.15
MA_nmos X_N A VGND VNB nfet_01v8 m=1 w=0.42 l=0.17
MA_H_keep_nmos X_N A_H VGND VNB nfet_01v8 m=1 w=0.42 l=0.17
MA_pmos X_N A X_N_PU VPB pfet_01v8_hvt m=1 w=0.42 l=0.25
MA_H_pmos X_N_PU A_H VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.25
MVDDL_nmos A_H_PD VDDL VGND VNB nfet_01v8 m=1 w=0.42 l=0.17
MA_N_nmos A_H A_N A_H_PD VNB nfet_01v8 m=1 w=0.42 l=0.17
MX_N_keep_nmos A_H X_N VGND VNB nfet_01v8 m=1 w=0.42 l=0.17
MX_N_pmos A_H_PU X_N VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.25
MA_N_pmos A_H A_N A_H_PU VPB pfet_01v8_hvt m=1 w=0.42 l=0.25
MISO_out_nmos X ISO VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MX_N_out_nmos X X_N VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MISO_out_pmos X_PU ISO VPWR VPB pfet_01v8_hvt m=1 w=1 l=0.25
MX_N_out_pmos X X_N X_PU VPB pfet_01v8_hvt m=1 w=1 l=0.25
.ENDS jorel_lsbuf_lh_en_1
