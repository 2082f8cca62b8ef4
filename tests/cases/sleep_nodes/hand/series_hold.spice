* An output held to VGND through two nfets in series, listed from the output down
.subckt series_hold A VGND VNB VPB VPWR Y
MN_top Y A MID VNB nfet_01v8 w=0.42 l=0.15
MN_bottom MID A VGND VNB nfet_01v8 w=0.42 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ends series_hold
