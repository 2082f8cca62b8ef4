* A VDDL inverter driving a VPWR inverter, as at the input of a shifter
.subckt vddl_inverter A VDDL VGND VNB VPB VPWR Y
MP_lo A_N A VDDL VPB pfet_01v8_hvt w=1 l=0.15
MN_lo A_N A VGND VNB nfet_01v8 w=0.42 l=0.15
MP Y A_N VPWR VPB pfet_01v8_hvt w=1 l=0.15
MN Y A_N VGND VNB nfet_01v8 w=0.65 l=0.15
.ends vddl_inverter
