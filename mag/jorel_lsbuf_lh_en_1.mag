magic
tech sky130A
magscale 1 2
timestamp 2083213696
<< checkpaint >>
rect -1298 -1308 2126 2396
<< nwell >>
rect -38 261 866 827
<< pwell >>
rect 111 931 717 1067
rect 431 885 717 931
rect 111 21 717 157
rect 29 -17 63 17
<< scnmos >>
rect 189 957 219 1041
rect 289 957 319 1041
rect 509 911 539 1041
rect 609 911 639 1041
rect 189 47 219 131
rect 409 47 439 131
rect 509 47 539 131
rect 609 47 639 131
<< scpmoshvt >>
rect 189 591 219 675
rect 289 591 319 675
rect 509 591 539 791
rect 609 591 639 791
rect 189 297 219 497
rect 509 413 539 497
rect 609 413 639 497
<< ndiff >>
rect 137 1016 189 1041
rect 137 982 145 1016
rect 179 982 189 1016
rect 137 957 189 982
rect 219 1012 289 1041
rect 219 978 237 1012
rect 271 978 289 1012
rect 219 957 289 978
rect 319 1016 371 1041
rect 319 982 329 1016
rect 363 982 371 1016
rect 319 957 371 982
rect 457 1027 509 1041
rect 457 993 465 1027
rect 499 993 509 1027
rect 457 959 509 993
rect 457 925 465 959
rect 499 925 509 959
rect 457 911 509 925
rect 539 989 609 1041
rect 539 955 557 989
rect 591 955 609 989
rect 539 911 609 955
rect 639 1027 691 1041
rect 639 993 649 1027
rect 683 993 691 1027
rect 639 959 691 993
rect 639 925 649 959
rect 683 925 691 959
rect 639 911 691 925
rect 137 106 189 131
rect 137 72 145 106
rect 179 72 189 106
rect 137 47 189 72
rect 219 110 271 131
rect 219 76 229 110
rect 263 76 271 110
rect 219 47 271 76
rect 357 106 409 131
rect 357 72 365 106
rect 399 72 409 106
rect 357 47 409 72
rect 439 47 509 131
rect 539 110 609 131
rect 539 76 557 110
rect 591 76 609 110
rect 539 47 609 76
rect 639 106 691 131
rect 639 72 649 106
rect 683 72 691 106
rect 639 47 691 72
<< pdiff >>
rect 457 776 509 791
rect 457 742 465 776
rect 499 742 509 776
rect 457 708 509 742
rect 137 654 189 675
rect 137 620 145 654
rect 179 620 189 654
rect 137 591 189 620
rect 219 591 289 675
rect 319 650 371 675
rect 319 616 329 650
rect 363 616 371 650
rect 319 591 371 616
rect 457 674 465 708
rect 499 674 509 708
rect 457 640 509 674
rect 457 606 465 640
rect 499 606 509 640
rect 457 591 509 606
rect 539 591 609 791
rect 639 746 691 791
rect 639 712 649 746
rect 683 712 691 746
rect 639 678 691 712
rect 639 644 649 678
rect 683 644 691 678
rect 639 591 691 644
rect 137 421 189 497
rect 137 387 145 421
rect 179 387 189 421
rect 137 353 189 387
rect 137 319 145 353
rect 179 319 189 353
rect 137 297 189 319
rect 219 444 271 497
rect 219 410 229 444
rect 263 410 271 444
rect 457 468 509 497
rect 457 434 465 468
rect 499 434 509 468
rect 457 413 509 434
rect 539 413 609 497
rect 639 472 691 497
rect 639 438 649 472
rect 683 438 691 472
rect 639 413 691 438
rect 219 376 271 410
rect 219 342 229 376
rect 263 342 271 376
rect 219 297 271 342
<< ndiffc >>
rect 145 982 179 1016
rect 237 978 271 1012
rect 329 982 363 1016
rect 465 993 499 1027
rect 465 925 499 959
rect 557 955 591 989
rect 649 993 683 1027
rect 649 925 683 959
rect 145 72 179 106
rect 229 76 263 110
rect 365 72 399 106
rect 557 76 591 110
rect 649 72 683 106
<< pdiffc >>
rect 465 742 499 776
rect 145 620 179 654
rect 329 616 363 650
rect 465 674 499 708
rect 465 606 499 640
rect 649 712 683 746
rect 649 644 683 678
rect 145 387 179 421
rect 145 319 179 353
rect 229 410 263 444
rect 465 434 499 468
rect 649 438 683 472
rect 229 342 263 376
<< poly >>
rect 189 1041 219 1067
rect 289 1041 319 1067
rect 509 1041 539 1067
rect 609 1041 639 1067
rect 189 888 219 957
rect 117 872 219 888
rect 117 838 127 872
rect 161 838 219 872
rect 117 822 219 838
rect 189 675 219 822
rect 289 889 319 957
rect 289 873 373 889
rect 509 888 539 911
rect 289 839 329 873
rect 363 839 373 873
rect 289 823 373 839
rect 455 872 539 888
rect 455 838 465 872
rect 499 838 539 872
rect 289 675 319 823
rect 455 822 539 838
rect 509 791 539 822
rect 609 889 639 911
rect 609 873 693 889
rect 609 839 649 873
rect 683 839 693 873
rect 609 823 693 839
rect 609 791 639 823
rect 189 565 219 591
rect 289 565 319 591
rect 509 565 539 591
rect 609 565 639 591
rect 189 497 219 523
rect 509 497 539 523
rect 609 497 639 523
rect 189 266 219 297
rect 117 250 219 266
rect 117 216 127 250
rect 161 216 219 250
rect 509 243 539 413
rect 609 243 639 413
rect 497 227 551 243
rect 117 200 219 216
rect 189 131 219 200
rect 355 203 439 219
rect 355 169 365 203
rect 399 169 439 203
rect 497 193 507 227
rect 541 193 551 227
rect 497 177 551 193
rect 609 227 693 243
rect 609 193 649 227
rect 683 193 693 227
rect 609 177 693 193
rect 355 153 439 169
rect 409 131 439 153
rect 509 131 539 177
rect 609 131 639 177
rect 189 21 219 47
rect 409 21 439 47
rect 509 21 539 47
rect 609 21 639 47
<< polycont >>
rect 127 838 161 872
rect 329 839 363 873
rect 465 838 499 872
rect 649 839 683 873
rect 127 216 161 250
rect 365 169 399 203
rect 507 193 541 227
rect 649 193 683 227
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 828 1105
rect 145 1016 179 1071
rect 145 966 179 982
rect 237 1012 271 1028
rect 111 867 127 872
rect 77 838 127 867
rect 161 838 177 872
rect 77 833 177 838
rect 77 255 111 833
rect 237 781 271 978
rect 329 1016 363 1071
rect 329 966 363 982
rect 465 1027 499 1071
rect 649 1027 683 1071
rect 465 959 499 993
rect 557 989 615 1005
rect 591 973 615 989
rect 557 939 581 955
rect 649 959 683 993
rect 465 909 499 925
rect 649 909 683 925
rect 313 839 329 873
rect 363 839 379 873
rect 345 799 379 839
rect 449 838 465 872
rect 499 838 523 872
rect 449 833 523 838
rect 557 839 649 873
rect 683 839 751 873
rect 237 747 277 781
rect 345 765 431 799
rect 237 670 271 747
rect 145 654 271 670
rect 179 636 271 654
rect 329 650 363 666
rect 145 604 179 620
rect 329 561 363 616
rect 145 527 213 561
rect 247 527 305 561
rect 339 527 363 561
rect 397 484 431 765
rect 465 776 499 792
rect 557 781 591 839
rect 465 708 499 742
rect 465 640 499 674
rect 649 746 683 771
rect 649 678 683 712
rect 649 628 683 644
rect 465 561 499 606
rect 465 527 489 561
rect 523 527 581 561
rect 615 527 683 561
rect 397 468 499 484
rect 229 444 263 460
rect 397 450 465 468
rect 145 421 179 437
rect 145 303 179 319
rect 649 472 683 527
rect 499 434 591 452
rect 465 418 591 434
rect 649 422 683 438
rect 229 376 263 410
rect 229 271 263 342
rect 557 295 591 418
rect 77 250 177 255
rect 77 221 127 250
rect 111 216 127 221
rect 161 216 177 250
rect 229 237 523 271
rect 145 106 179 122
rect 145 17 179 72
rect 229 110 263 237
rect 489 227 523 237
rect 717 227 751 839
rect 349 169 365 203
rect 399 169 415 203
rect 489 193 507 227
rect 541 193 557 227
rect 633 193 649 227
rect 683 193 751 227
rect 229 60 263 76
rect 365 106 399 122
rect 365 17 399 72
rect 557 110 591 125
rect 557 60 591 76
rect 649 106 683 122
rect 649 17 683 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 581 955 591 973
rect 591 955 615 973
rect 581 939 615 955
rect 277 747 311 781
rect 213 527 247 561
rect 305 527 339 561
rect 557 747 591 781
rect 649 771 683 805
rect 489 527 523 561
rect 581 527 615 561
rect 145 353 179 387
rect 557 261 591 295
rect 365 169 399 203
rect 557 125 591 159
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 1105 828 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 828 1105
rect 0 1040 828 1071
rect 569 973 627 985
rect 569 939 581 973
rect 615 939 683 973
rect 569 927 683 939
rect 649 817 683 927
rect 637 805 695 817
rect 265 781 323 793
rect 545 781 603 793
rect 265 747 277 781
rect 311 747 557 781
rect 591 747 603 781
rect 637 771 649 805
rect 683 771 695 805
rect 637 759 695 771
rect 265 735 323 747
rect 545 735 603 747
rect 0 561 828 592
rect 0 527 213 561
rect 247 527 305 561
rect 339 527 489 561
rect 523 527 581 561
rect 615 527 828 561
rect 0 496 828 527
rect 106 396 194 402
rect 106 344 112 396
rect 164 387 194 396
rect 179 353 194 387
rect 164 344 194 353
rect 106 338 194 344
rect 545 295 603 307
rect 545 261 557 295
rect 591 261 603 295
rect 545 249 603 261
rect 106 212 414 218
rect 106 160 112 212
rect 164 203 414 212
rect 164 169 365 203
rect 399 169 414 203
rect 557 171 591 249
rect 164 160 414 169
rect 106 154 414 160
rect 545 159 603 171
rect 545 125 557 159
rect 591 125 603 159
rect 545 113 603 125
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< via1 >>
rect 112 387 164 396
rect 112 353 145 387
rect 145 353 164 387
rect 112 344 164 353
rect 112 160 164 212
<< metal2 >>
rect 110 396 166 968
rect 110 344 112 396
rect 164 344 166 396
rect 110 212 166 344
rect 110 160 112 212
rect 164 160 166 212
rect 110 120 166 160
<< labels >>
rlabel locali s 127 218 161 252 4 A
port 1 nsew
rlabel locali s 469 835 503 869 4 ISO
port 2 nsew
rlabel locali s 557 955 591 989 4 X
port 8 nsew
rlabel metal1 s 0 -48 828 48 4 VGND
port 4 nsew
rlabel metal1 s 0 1040 828 1136 4 VGND
port 4 nsew
rlabel metal1 s 0 496 828 592 4 VPWR
port 7 nsew
rlabel metal2 s 110 120 166 968 4 VDDL
port 3 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 6 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 828 1088
string GENERATOR jorel retarget, through scripts/gds2mag.tcl
string MASKHINTS_HVTP 0 827 828 838 0 711 473 827 0 261 153 711 355 555 473 711 255 377 473 555 675 377 828 827 255 261 828 377 0 250 828 261
string MASKHINTS_NPC 0 892 309 893 0 818 107 892 181 819 309 892 383 892 629 893 383 819 445 892 181 818 445 819 519 819 629 892 703 819 828 893 519 818 828 819 0 196 107 270 181 247 828 270 181 223 487 247 181 196 345 223 0 149 345 196 419 173 487 223 561 173 629 247 703 173 828 247 419 149 828 173
string MASKHINTS_NSDM 0 1066 828 1126 0 932 112 1066 0 886 432 932 716 886 828 1066 0 885 828 886 0 156 828 203 0 22 112 156 716 22 828 156 0 -38 828 22
string MASKHINTS_PSDM 0 816 828 817 0 700 432 816 0 272 112 700 296 388 432 506 716 388 828 816 296 272 828 388 0 271 828 272
<< end >>
