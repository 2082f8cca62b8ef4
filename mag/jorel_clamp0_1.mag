magic
tech sky130A
magscale 1 2
timestamp 2083213696
<< checkpaint >>
rect -1298 -1308 1574 2396
<< nwell >>
rect -38 261 314 827
<< pwell >>
rect 1 885 271 1067
rect 53 21 239 157
rect 53 17 63 21
rect 29 -17 63 17
<< scnmos >>
rect 79 911 109 1041
rect 163 911 193 1041
rect 131 47 161 131
<< scpmoshvt >>
rect 79 591 109 791
rect 163 591 193 791
rect 131 413 161 497
<< ndiff >>
rect 27 1027 79 1041
rect 27 993 35 1027
rect 69 993 79 1027
rect 27 959 79 993
rect 27 925 35 959
rect 69 925 79 959
rect 27 911 79 925
rect 109 989 163 1041
rect 109 955 119 989
rect 153 955 163 989
rect 109 911 163 955
rect 193 1027 245 1041
rect 193 993 203 1027
rect 237 993 245 1027
rect 193 959 245 993
rect 193 925 203 959
rect 237 925 245 959
rect 193 911 245 925
rect 79 110 131 131
rect 79 76 87 110
rect 121 76 131 110
rect 79 47 131 76
rect 161 106 213 131
rect 161 72 171 106
rect 205 72 213 106
rect 161 47 213 72
<< pdiff >>
rect 27 776 79 791
rect 27 742 35 776
rect 69 742 79 776
rect 27 708 79 742
rect 27 674 35 708
rect 69 674 79 708
rect 27 640 79 674
rect 27 606 35 640
rect 69 606 79 640
rect 27 591 79 606
rect 109 591 163 791
rect 193 746 245 791
rect 193 712 203 746
rect 237 712 245 746
rect 193 678 245 712
rect 193 644 203 678
rect 237 644 245 678
rect 193 591 245 644
rect 79 468 131 497
rect 79 434 87 468
rect 121 434 131 468
rect 79 413 131 434
rect 161 472 213 497
rect 161 438 171 472
rect 205 438 213 472
rect 161 413 213 438
<< ndiffc >>
rect 35 993 69 1027
rect 35 925 69 959
rect 119 955 153 989
rect 203 993 237 1027
rect 203 925 237 959
rect 87 76 121 110
rect 171 72 205 106
<< pdiffc >>
rect 35 742 69 776
rect 35 674 69 708
rect 35 606 69 640
rect 203 712 237 746
rect 203 644 237 678
rect 87 434 121 468
rect 171 438 205 472
<< poly >>
rect 79 1041 109 1067
rect 163 1041 193 1067
rect 79 889 109 911
rect 25 873 109 889
rect 25 839 35 873
rect 69 839 109 873
rect 25 823 109 839
rect 79 791 109 823
rect 163 888 193 911
rect 163 872 247 888
rect 163 838 203 872
rect 237 838 247 872
rect 163 822 247 838
rect 163 791 193 822
rect 79 565 109 591
rect 163 565 193 591
rect 131 497 161 523
rect 131 271 161 413
rect 131 255 223 271
rect 131 221 179 255
rect 213 221 223 255
rect 131 205 223 221
rect 131 131 161 205
rect 131 21 161 47
<< polycont >>
rect 35 839 69 873
rect 203 838 237 872
rect 179 221 213 255
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 276 1105
rect 35 1027 69 1071
rect 203 1027 237 1071
rect 35 959 69 993
rect 35 909 69 925
rect 119 989 153 1005
rect 119 941 153 955
rect 203 959 237 993
rect 203 909 237 925
rect 19 839 35 873
rect 69 839 137 873
rect 35 776 69 792
rect 35 708 69 742
rect 35 640 69 674
rect 35 561 69 606
rect 0 527 29 561
rect 63 527 69 561
rect 103 484 137 839
rect 187 838 203 872
rect 237 838 253 872
rect 187 833 253 838
rect 205 746 247 762
rect 171 712 203 728
rect 237 712 247 746
rect 171 697 247 712
rect 203 678 237 697
rect 203 628 237 644
rect 87 468 137 484
rect 121 450 137 468
rect 171 527 213 561
rect 247 527 276 561
rect 171 472 205 527
rect 87 110 121 434
rect 171 422 205 438
rect 163 221 179 255
rect 213 221 247 255
rect 87 60 121 76
rect 171 106 205 122
rect 171 17 205 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 119 907 153 941
rect 29 527 63 561
rect 171 746 205 762
rect 171 728 203 746
rect 203 728 205 746
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 1105 276 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 276 1105
rect 0 1040 276 1071
rect 107 941 165 953
rect 107 907 119 941
rect 153 907 165 941
rect 107 895 165 907
rect 119 774 153 895
rect 119 762 217 774
rect 119 728 171 762
rect 205 728 217 762
rect 159 716 217 728
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel locali s 188 221 222 255 4 A
port 1 nsew
rlabel locali s 203 835 237 869 4 ISO
port 2 nsew
rlabel locali s 119 955 153 989 4 X
port 7 nsew
rlabel metal1 s 0 -48 276 48 4 VGND
port 3 nsew
rlabel metal1 s 0 1040 276 1136 4 VGND
port 3 nsew
rlabel metal1 s 0 496 276 592 4 VPWR
port 6 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 276 1088
string GENERATOR jorel retarget, through scripts/gds2mag.tcl
string MASKHINTS_HVTP 0 827 276 838 0 555 43 827 229 555 276 827 0 377 95 555 197 377 276 555 0 250 276 377
string MASKHINTS_NPC 0 819 15 893 89 892 276 893 89 819 183 892 0 818 183 819 257 818 276 892 0 201 159 275 233 201 276 275 0 195 276 201
string MASKHINTS_NSDM 0 1066 276 1126 0 886 2 1066 270 886 276 1066 0 885 276 886 0 156 276 203 0 22 54 156 238 22 276 156 0 -38 276 22
string MASKHINTS_PSDM 0 816 276 817 0 566 2 816 270 566 276 816 0 388 54 566 238 388 276 566 0 271 276 388
<< end >>
