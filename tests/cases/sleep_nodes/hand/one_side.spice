* Four inverters, each output held from one side, by an nfet or a pfet with its rail as drain or source
.subckt one_side G0 G1 VGND VNB VPB VPWR Y1 Y2 Y3 Y4
MN1 Y1 G1 VGND VNB nfet_01v8 w=0.42 l=0.15
MP1 Y1 G1 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN2 VGND G1 Y2 VNB nfet_01v8 w=0.42 l=0.15
MP2 VPWR G1 Y2 VPB pfet_01v8_hvt w=0.42 l=0.15
MP3 Y3 G0 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN3 Y3 G0 VGND VNB nfet_01v8 w=0.42 l=0.15
MP4 VPWR G0 Y4 VPB pfet_01v8_hvt w=0.42 l=0.15
MN4 VGND G0 Y4 VNB nfet_01v8 w=0.42 l=0.15
.ends one_side
