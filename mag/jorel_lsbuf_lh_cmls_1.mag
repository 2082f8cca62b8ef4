magic
tech sky130A
magscale 1 2
timestamp 2083213696
<< checkpaint >>
rect -1298 -1308 2126 2396
<< nwell >>
rect -38 261 866 827
<< pwell >>
rect 153 931 662 1067
rect 476 885 662 931
rect 111 21 717 157
rect 29 -17 63 17
<< scnmos >>
rect 231 957 261 1041
rect 328 957 358 1041
rect 554 911 584 1041
rect 189 47 219 131
rect 409 47 439 131
rect 506 47 536 131
rect 609 47 639 131
<< scpmoshvt >>
rect 231 591 261 675
rect 328 591 364 675
rect 554 591 596 791
rect 189 297 219 497
rect 506 413 542 497
rect 609 413 639 497
<< ndiff >>
rect 179 1016 231 1041
rect 179 982 187 1016
rect 221 982 231 1016
rect 179 957 231 982
rect 261 1012 328 1041
rect 261 978 277 1012
rect 311 978 328 1012
rect 261 957 328 978
rect 358 1016 410 1041
rect 358 982 368 1016
rect 402 982 410 1016
rect 358 957 410 982
rect 502 989 554 1041
rect 502 955 510 989
rect 544 955 554 989
rect 502 911 554 955
rect 584 1027 636 1041
rect 584 993 594 1027
rect 628 993 636 1027
rect 584 959 636 993
rect 584 925 594 959
rect 628 925 636 959
rect 584 911 636 925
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
rect 439 47 506 131
rect 536 110 609 131
rect 536 76 555 110
rect 589 76 609 110
rect 536 47 609 76
rect 639 106 691 131
rect 639 72 649 106
rect 683 72 691 106
rect 639 47 691 72
<< pdiff >>
rect 502 746 554 791
rect 502 712 510 746
rect 544 712 554 746
rect 502 678 554 712
rect 179 650 231 675
rect 179 616 187 650
rect 221 616 231 650
rect 179 591 231 616
rect 261 591 328 675
rect 364 654 416 675
rect 364 620 374 654
rect 408 620 416 654
rect 364 591 416 620
rect 502 644 510 678
rect 544 644 554 678
rect 502 591 554 644
rect 596 776 648 791
rect 596 742 606 776
rect 640 742 648 776
rect 596 708 648 742
rect 596 674 606 708
rect 640 674 648 708
rect 596 640 648 674
rect 596 606 606 640
rect 640 606 648 640
rect 596 591 648 606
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
rect 454 468 506 497
rect 454 434 462 468
rect 496 434 506 468
rect 454 413 506 434
rect 542 413 609 497
rect 639 472 691 497
rect 639 438 649 472
rect 683 438 691 472
rect 639 413 691 438
rect 219 376 271 410
rect 219 342 229 376
rect 263 342 271 376
rect 219 297 271 342
<< ndiffc >>
rect 187 982 221 1016
rect 277 978 311 1012
rect 368 982 402 1016
rect 510 955 544 989
rect 594 993 628 1027
rect 594 925 628 959
rect 145 72 179 106
rect 229 76 263 110
rect 365 72 399 106
rect 555 76 589 110
rect 649 72 683 106
<< pdiffc >>
rect 510 712 544 746
rect 187 616 221 650
rect 374 620 408 654
rect 510 644 544 678
rect 606 742 640 776
rect 606 674 640 708
rect 606 606 640 640
rect 145 387 179 421
rect 145 319 179 353
rect 229 410 263 444
rect 462 434 496 468
rect 649 438 683 472
rect 229 342 263 376
<< poly >>
rect 231 1041 261 1067
rect 328 1041 358 1067
rect 554 1041 584 1067
rect 231 889 261 957
rect 177 873 261 889
rect 177 839 187 873
rect 221 839 261 873
rect 177 823 261 839
rect 231 675 261 823
rect 328 888 358 957
rect 554 889 584 911
rect 328 872 412 888
rect 328 838 368 872
rect 402 838 412 872
rect 328 822 412 838
rect 554 873 638 889
rect 554 839 594 873
rect 628 839 638 873
rect 554 823 638 839
rect 328 675 364 822
rect 554 791 596 823
rect 231 565 261 591
rect 328 565 364 591
rect 554 565 596 591
rect 189 497 219 523
rect 506 497 542 523
rect 609 497 639 523
rect 189 266 219 297
rect 117 250 219 266
rect 117 216 127 250
rect 161 216 219 250
rect 506 243 542 413
rect 609 243 639 413
rect 494 227 548 243
rect 117 200 219 216
rect 189 131 219 200
rect 355 203 439 219
rect 355 169 365 203
rect 399 169 439 203
rect 494 193 504 227
rect 538 193 548 227
rect 494 177 548 193
rect 609 227 693 243
rect 609 193 649 227
rect 683 193 693 227
rect 609 177 693 193
rect 355 153 439 169
rect 409 131 439 153
rect 506 131 536 177
rect 609 131 639 177
rect 189 21 219 47
rect 409 21 439 47
rect 506 21 536 47
rect 609 21 639 47
<< polycont >>
rect 187 839 221 873
rect 368 838 402 872
rect 594 839 628 873
rect 127 216 161 250
rect 365 169 399 203
rect 504 193 538 227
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
rect 187 1016 221 1071
rect 187 966 221 982
rect 277 1012 311 1028
rect 77 907 119 941
rect 77 255 111 907
rect 171 839 187 873
rect 221 839 237 873
rect 203 799 237 839
rect 277 867 311 978
rect 368 1016 402 1071
rect 594 1027 628 1071
rect 368 966 402 982
rect 510 989 544 1005
rect 510 941 544 955
rect 594 959 628 993
rect 594 909 628 925
rect 363 872 397 897
rect 352 838 368 872
rect 402 838 431 872
rect 352 833 431 838
rect 483 839 594 873
rect 628 839 751 873
rect 483 831 517 839
rect 203 765 331 799
rect 187 650 221 666
rect 187 561 221 616
rect 145 527 213 561
rect 247 527 263 561
rect 297 484 331 765
rect 606 776 640 792
rect 374 654 408 747
rect 489 746 544 762
rect 489 712 510 746
rect 489 707 544 712
rect 606 708 640 742
rect 489 678 537 707
rect 489 644 510 678
rect 489 628 544 644
rect 606 640 640 674
rect 374 604 408 620
rect 606 561 640 606
rect 365 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 683 561
rect 297 468 496 484
rect 229 444 263 460
rect 297 450 462 468
rect 145 421 179 437
rect 145 303 179 319
rect 649 472 683 527
rect 496 434 589 452
rect 462 418 589 434
rect 649 422 683 438
rect 229 376 263 410
rect 229 271 263 342
rect 555 295 589 418
rect 77 250 177 255
rect 77 221 127 250
rect 111 216 127 221
rect 161 216 177 250
rect 229 237 521 271
rect 145 106 179 122
rect 145 17 179 72
rect 229 110 263 237
rect 487 227 521 237
rect 717 227 751 839
rect 349 169 365 203
rect 399 169 415 203
rect 487 193 504 227
rect 538 193 554 227
rect 633 193 649 227
rect 683 193 751 227
rect 229 60 263 76
rect 365 106 399 122
rect 365 17 399 72
rect 555 110 589 125
rect 555 60 589 76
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
rect 119 907 153 941
rect 363 897 397 931
rect 510 907 544 941
rect 277 833 311 867
rect 483 797 517 831
rect 213 527 247 561
rect 374 747 408 781
rect 537 678 571 707
rect 537 673 544 678
rect 544 673 571 678
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 145 353 179 387
rect 555 261 589 295
rect 365 169 399 203
rect 555 125 589 159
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
rect 107 941 165 953
rect 351 941 409 943
rect 107 907 119 941
rect 153 931 409 941
rect 153 907 363 931
rect 107 895 165 907
rect 351 897 363 907
rect 397 897 409 931
rect 351 885 409 897
rect 498 941 556 953
rect 498 907 510 941
rect 544 907 591 941
rect 498 895 591 907
rect 265 867 323 879
rect 265 833 277 867
rect 311 833 323 867
rect 265 821 323 833
rect 471 831 529 843
rect 277 781 311 821
rect 471 797 483 831
rect 517 797 529 831
rect 362 781 420 793
rect 471 785 529 797
rect 471 781 517 785
rect 277 747 374 781
rect 408 747 517 781
rect 362 735 420 747
rect 557 719 591 895
rect 525 707 591 719
rect 525 673 537 707
rect 571 673 591 707
rect 525 661 583 673
rect 0 561 828 592
rect 0 527 213 561
rect 247 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 828 561
rect 0 496 828 527
rect 106 396 194 402
rect 106 344 112 396
rect 164 387 194 396
rect 179 353 194 387
rect 164 344 194 353
rect 106 338 194 344
rect 543 295 601 307
rect 543 261 555 295
rect 589 261 601 295
rect 543 249 601 261
rect 106 212 414 218
rect 106 160 112 212
rect 164 203 414 212
rect 164 169 365 203
rect 399 169 414 203
rect 555 171 589 249
rect 164 160 414 169
rect 106 154 414 160
rect 543 159 601 171
rect 543 125 555 159
rect 589 125 601 159
rect 543 113 601 125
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
rlabel locali s 510 955 544 989 4 X
port 7 nsew
rlabel metal1 s 0 -48 828 48 4 VGND
port 3 nsew
rlabel metal1 s 0 1040 828 1136 4 VGND
port 3 nsew
rlabel metal1 s 0 496 828 592 4 VPWR
port 6 nsew
rlabel metal2 s 110 120 166 968 4 VDDL
port 2 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 828 1088
string GENERATOR jorel retarget, through scripts/gds2mag.tcl
string MASKHINTS_HVTP 0 827 828 838 0 711 518 827 0 589 195 711 400 631 518 711 0 533 187 589 0 261 153 533 263 499 397 555 632 533 828 827 255 457 397 499 255 377 470 457 675 377 828 533 255 261 828 377 0 250 828 261
string MASKHINTS_NPC 0 819 167 893 241 892 574 893 241 819 348 892 0 818 348 819 422 819 574 892 648 819 828 893 422 818 828 819 0 196 107 270 181 247 828 270 181 223 484 247 181 196 345 223 0 149 345 196 419 173 484 223 558 173 629 247 703 173 828 247 419 149 828 173
string MASKHINTS_NSDM 0 1066 828 1126 0 932 154 1066 0 886 477 932 661 886 828 1066 0 885 828 886 0 156 828 203 0 22 112 156 716 22 828 156 0 -38 828 22
string MASKHINTS_PSDM 0 816 828 817 0 700 477 816 0 522 154 700 0 272 112 522 296 460 397 566 673 522 828 816 296 388 429 460 716 388 828 522 296 272 828 388 0 271 828 272
<< end >>
