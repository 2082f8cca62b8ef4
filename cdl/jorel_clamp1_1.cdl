* jorel_clamp1_1: written by the JOREL retargeter from the retargeted circuit
.SUBCKT jorel_clamp1_1 A ISO VGND VNB VPB VPWR X
*.PININFO A:I ISO:I VGND:B VNB:B VPB:B VPWR:B X:O
MA_nmos X_N A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MISO_nmos X_N ISO VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MA_pmos X_N A X_N_PU VPB pfet_01v8_hvt m=1 w=0.42 l=0.17
MISO_pmos X_N_PU ISO VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.17
MX_N_nmos X X_N VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MX_N_pmos X X_N VPWR VPB pfet_01v8_hvt m=1 w=1 l=0.15
.ENDS jorel_clamp1_1
