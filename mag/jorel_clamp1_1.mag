magic
tech sky130A
magscale 1 2
timestamp 2083213696
<< checkpaint >>
rect -1298 -1308 1574 2396
<< nwell >>
rect -38 261 314 827
<< pwell >>
rect 21 885 207 1067
rect 1 21 271 157
rect 29 -17 63 21
<< scnmos >>
rect 99 911 129 1041
rect 79 47 109 131
rect 163 47 193 131
<< scpmoshvt >>
rect 99 591 129 791
rect 79 413 113 497
rect 163 413 197 497
<< ndiff >>
rect 47 989 99 1041
rect 47 955 55 989
rect 89 955 99 989
rect 47 911 99 955
rect 129 1027 181 1041
rect 129 993 139 1027
rect 173 993 181 1027
rect 129 959 181 993
rect 129 925 139 959
rect 173 925 181 959
rect 129 911 181 925
rect 27 106 79 131
rect 27 72 35 106
rect 69 72 79 106
rect 27 47 79 72
rect 109 110 163 131
rect 109 76 119 110
rect 153 76 163 110
rect 109 47 163 76
rect 193 106 245 131
rect 193 72 203 106
rect 237 72 245 106
rect 193 47 245 72
<< pdiff >>
rect 47 746 99 791
rect 47 712 55 746
rect 89 712 99 746
rect 47 678 99 712
rect 47 644 55 678
rect 89 644 99 678
rect 47 591 99 644
rect 129 776 181 791
rect 129 742 139 776
rect 173 742 181 776
rect 129 708 181 742
rect 129 674 139 708
rect 173 674 181 708
rect 129 640 181 674
rect 129 606 139 640
rect 173 606 181 640
rect 129 591 181 606
rect 27 472 79 497
rect 27 438 35 472
rect 69 438 79 472
rect 27 413 79 438
rect 113 413 163 497
rect 197 468 249 497
rect 197 434 207 468
rect 241 434 249 468
rect 197 413 249 434
<< ndiffc >>
rect 55 955 89 989
rect 139 993 173 1027
rect 139 925 173 959
rect 35 72 69 106
rect 119 76 153 110
rect 203 72 237 106
<< pdiffc >>
rect 55 712 89 746
rect 55 644 89 678
rect 139 742 173 776
rect 139 674 173 708
rect 139 606 173 640
rect 35 438 69 472
rect 207 434 241 468
<< poly >>
rect 99 1041 129 1067
rect 99 889 129 911
rect 99 873 183 889
rect 99 839 139 873
rect 173 839 183 873
rect 99 823 183 839
rect 99 791 129 823
rect 99 565 129 591
rect 79 497 113 523
rect 163 497 197 523
rect 79 271 113 413
rect 25 255 113 271
rect 25 221 35 255
rect 69 221 113 255
rect 25 205 113 221
rect 163 271 197 413
rect 163 255 247 271
rect 163 221 203 255
rect 237 221 247 255
rect 163 205 247 221
rect 79 131 109 205
rect 163 131 193 205
rect 79 21 109 47
rect 163 21 193 47
<< polycont >>
rect 139 839 173 873
rect 35 221 69 255
rect 203 221 237 255
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 276 1105
rect 139 1027 173 1071
rect 55 989 89 1005
rect 55 762 89 955
rect 139 959 173 993
rect 139 909 173 925
rect 123 839 139 873
rect 173 839 241 873
rect 29 746 89 762
rect 29 712 55 746
rect 29 678 89 712
rect 29 644 55 678
rect 29 628 89 644
rect 139 776 173 792
rect 139 708 173 742
rect 139 640 173 674
rect 139 561 173 606
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 173 561
rect 35 472 69 527
rect 207 468 241 839
rect 35 422 69 438
rect 119 434 207 452
rect 119 418 241 434
rect 19 221 35 255
rect 69 221 85 255
rect 35 106 69 122
rect 35 17 69 72
rect 119 110 153 418
rect 187 221 203 255
rect 237 221 253 255
rect 119 60 153 76
rect 203 106 237 122
rect 203 17 237 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 29 527 63 561
rect 121 527 155 561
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
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel locali s 203 221 237 255 4 A
port 1 nsew
rlabel locali s 35 221 69 255 4 ISO
port 2 nsew
rlabel locali s 55 955 89 989 4 X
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
string MASKHINTS_HVTP 0 827 276 838 0 533 63 827 165 533 276 827 0 377 43 533 233 377 276 533 0 250 276 377
string MASKHINTS_NPC 0 819 119 893 193 819 276 893 0 201 15 275 89 201 183 275 257 201 276 275 0 195 276 201
string MASKHINTS_NSDM 0 1066 276 1126 0 886 22 1066 206 886 276 1066 0 885 276 886 0 156 276 203 0 22 2 156 270 22 276 156 0 -38 276 22
string MASKHINTS_PSDM 0 816 276 817 0 522 22 816 206 522 276 816 0 388 2 522 274 388 276 522 0 271 276 388
<< end >>
