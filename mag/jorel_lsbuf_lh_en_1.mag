magic
tech sky130A
magscale 1 2
timestamp 2083213696
<< checkpaint >>
rect -1298 -1308 2034 2396
<< nwell >>
rect -38 261 774 827
<< pwell >>
rect 15 931 721 1067
rect 435 885 721 931
rect 79 21 585 157
rect 29 -17 63 17
<< scnmos >>
rect 93 957 123 1041
rect 193 957 223 1041
rect 293 957 323 1041
rect 513 911 543 1041
rect 613 911 643 1041
rect 157 47 187 131
rect 377 47 407 131
rect 477 47 507 131
<< scpmoshvt >>
rect 193 591 223 675
rect 293 591 323 675
rect 513 591 543 791
rect 613 591 643 791
rect 157 297 187 497
rect 377 413 407 497
rect 477 413 507 497
<< ndiff >>
rect 41 1016 93 1041
rect 41 982 49 1016
rect 83 982 93 1016
rect 41 957 93 982
rect 123 957 193 1041
rect 223 1012 293 1041
rect 223 978 241 1012
rect 275 978 293 1012
rect 223 957 293 978
rect 323 1016 375 1041
rect 323 982 333 1016
rect 367 982 375 1016
rect 323 957 375 982
rect 461 1027 513 1041
rect 461 993 469 1027
rect 503 993 513 1027
rect 461 959 513 993
rect 461 925 469 959
rect 503 925 513 959
rect 461 911 513 925
rect 543 989 613 1041
rect 543 955 561 989
rect 595 955 613 989
rect 543 911 613 955
rect 643 1027 695 1041
rect 643 993 653 1027
rect 687 993 695 1027
rect 643 959 695 993
rect 643 925 653 959
rect 687 925 695 959
rect 643 911 695 925
rect 105 110 157 131
rect 105 76 113 110
rect 147 76 157 110
rect 105 47 157 76
rect 187 106 239 131
rect 187 72 197 106
rect 231 72 239 106
rect 187 47 239 72
rect 325 106 377 131
rect 325 72 333 106
rect 367 72 377 106
rect 325 47 377 72
rect 407 110 477 131
rect 407 76 425 110
rect 459 76 477 110
rect 407 47 477 76
rect 507 106 559 131
rect 507 72 517 106
rect 551 72 559 106
rect 507 47 559 72
<< pdiff >>
rect 461 776 513 791
rect 461 742 469 776
rect 503 742 513 776
rect 461 708 513 742
rect 141 654 193 675
rect 141 620 149 654
rect 183 620 193 654
rect 141 591 193 620
rect 223 591 293 675
rect 323 650 375 675
rect 323 616 333 650
rect 367 616 375 650
rect 323 591 375 616
rect 461 674 469 708
rect 503 674 513 708
rect 461 640 513 674
rect 461 606 469 640
rect 503 606 513 640
rect 461 591 513 606
rect 543 591 613 791
rect 643 746 695 791
rect 643 712 653 746
rect 687 712 695 746
rect 643 678 695 712
rect 643 644 653 678
rect 687 644 695 678
rect 643 591 695 644
rect 105 444 157 497
rect 105 410 113 444
rect 147 410 157 444
rect 105 376 157 410
rect 105 342 113 376
rect 147 342 157 376
rect 105 297 157 342
rect 187 421 239 497
rect 187 387 197 421
rect 231 387 239 421
rect 325 468 377 497
rect 325 434 333 468
rect 367 434 377 468
rect 325 413 377 434
rect 407 413 477 497
rect 507 472 559 497
rect 507 438 517 472
rect 551 438 559 472
rect 507 413 559 438
rect 187 353 239 387
rect 187 319 197 353
rect 231 319 239 353
rect 187 297 239 319
<< ndiffc >>
rect 49 982 83 1016
rect 241 978 275 1012
rect 333 982 367 1016
rect 469 993 503 1027
rect 469 925 503 959
rect 561 955 595 989
rect 653 993 687 1027
rect 653 925 687 959
rect 113 76 147 110
rect 197 72 231 106
rect 333 72 367 106
rect 425 76 459 110
rect 517 72 551 106
<< pdiffc >>
rect 469 742 503 776
rect 149 620 183 654
rect 333 616 367 650
rect 469 674 503 708
rect 469 606 503 640
rect 653 712 687 746
rect 653 644 687 678
rect 113 410 147 444
rect 113 342 147 376
rect 197 387 231 421
rect 333 434 367 468
rect 517 438 551 472
rect 197 319 231 353
<< poly >>
rect 93 1041 123 1067
rect 193 1041 223 1067
rect 293 1041 323 1067
rect 513 1041 543 1067
rect 613 1041 643 1067
rect 93 889 123 957
rect 193 889 223 957
rect 293 889 323 957
rect 39 873 123 889
rect 39 839 49 873
rect 83 839 123 873
rect 39 823 123 839
rect 181 873 235 889
rect 181 839 191 873
rect 225 839 235 873
rect 181 823 235 839
rect 293 873 377 889
rect 513 888 543 911
rect 293 839 333 873
rect 367 839 377 873
rect 293 823 377 839
rect 459 872 543 888
rect 459 838 469 872
rect 503 838 543 872
rect 193 675 223 823
rect 293 675 323 823
rect 459 822 543 838
rect 513 791 543 822
rect 613 889 643 911
rect 613 873 697 889
rect 613 839 653 873
rect 687 839 697 873
rect 613 823 697 839
rect 613 791 643 823
rect 193 565 223 591
rect 293 565 323 591
rect 513 565 543 591
rect 613 565 643 591
rect 157 497 187 523
rect 377 497 407 523
rect 477 497 507 523
rect 157 266 187 297
rect 377 266 407 413
rect 157 250 241 266
rect 157 216 197 250
rect 231 216 241 250
rect 157 200 241 216
rect 305 250 407 266
rect 305 216 315 250
rect 349 216 407 250
rect 305 200 407 216
rect 157 131 187 200
rect 377 131 407 200
rect 477 243 507 413
rect 477 227 561 243
rect 477 193 517 227
rect 551 193 561 227
rect 477 177 561 193
rect 477 131 507 177
rect 157 21 187 47
rect 377 21 407 47
rect 477 21 507 47
<< polycont >>
rect 49 839 83 873
rect 191 839 225 873
rect 333 839 367 873
rect 469 838 503 872
rect 653 839 687 873
rect 197 216 231 250
rect 315 216 349 250
rect 517 193 551 227
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 49 1016 83 1071
rect 49 966 83 982
rect 241 1012 275 1028
rect 241 941 275 978
rect 333 1016 367 1071
rect 333 966 367 982
rect 469 1027 503 1071
rect 653 1027 687 1071
rect 469 959 503 993
rect 561 989 595 1005
rect 561 939 585 955
rect 653 959 687 993
rect 469 909 503 925
rect 653 909 687 925
rect 33 839 49 873
rect 83 839 99 873
rect 173 839 191 873
rect 225 839 241 873
rect 317 839 333 873
rect 367 839 383 873
rect 173 805 207 839
rect 81 771 207 805
rect 81 460 115 771
rect 241 670 275 771
rect 349 799 383 839
rect 453 838 469 872
rect 503 838 523 872
rect 453 833 523 838
rect 557 839 653 873
rect 687 839 703 873
rect 349 781 435 799
rect 349 765 401 781
rect 149 654 299 670
rect 183 636 299 654
rect 149 604 183 620
rect 149 527 173 561
rect 207 527 231 561
rect 81 444 147 460
rect 81 426 113 444
rect 113 376 147 410
rect 113 110 147 342
rect 197 421 231 437
rect 197 303 231 319
rect 265 323 299 636
rect 333 650 367 666
rect 333 561 367 616
rect 401 484 435 747
rect 469 776 503 792
rect 557 781 591 839
rect 687 771 707 805
rect 653 765 707 771
rect 469 708 503 742
rect 469 640 503 674
rect 653 746 687 765
rect 653 678 687 712
rect 653 628 687 644
rect 469 561 503 606
rect 469 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 333 468 435 484
rect 367 452 435 468
rect 517 472 551 527
rect 367 434 459 452
rect 333 418 459 434
rect 517 422 551 438
rect 425 391 459 418
rect 265 289 535 323
rect 181 250 247 255
rect 299 250 365 255
rect 181 216 197 250
rect 231 216 315 250
rect 349 216 365 250
rect 113 60 147 76
rect 197 106 231 122
rect 197 17 231 72
rect 333 106 367 122
rect 333 17 367 72
rect 425 110 459 221
rect 501 227 535 289
rect 501 193 517 227
rect 551 193 567 227
rect 425 60 459 76
rect 517 106 551 122
rect 517 17 551 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 241 907 275 941
rect 585 955 595 973
rect 595 955 619 973
rect 585 939 619 955
rect 49 839 83 873
rect 241 771 275 805
rect 401 747 435 781
rect 173 527 207 561
rect 197 353 231 387
rect 333 527 367 561
rect 557 747 591 781
rect 653 771 687 805
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 425 357 459 391
rect 425 221 459 255
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 1105 736 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 0 1040 736 1071
rect 573 973 631 985
rect 229 941 287 953
rect 229 907 241 941
rect 275 907 287 941
rect 573 939 585 973
rect 619 939 687 973
rect 573 927 687 939
rect 229 895 287 907
rect 34 882 170 888
rect 34 873 112 882
rect 34 839 49 873
rect 83 839 112 873
rect 34 830 112 839
rect 164 830 170 882
rect 34 824 170 830
rect 241 817 275 895
rect 653 817 687 927
rect 229 805 287 817
rect 229 771 241 805
rect 275 771 287 805
rect 641 805 699 817
rect 229 759 287 771
rect 389 781 447 793
rect 545 781 603 793
rect 389 747 401 781
rect 435 747 557 781
rect 591 747 603 781
rect 641 771 653 805
rect 687 771 699 805
rect 641 759 699 771
rect 389 735 447 747
rect 545 735 603 747
rect 0 561 736 592
rect 0 527 173 561
rect 207 527 333 561
rect 367 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 106 396 246 402
rect 106 344 112 396
rect 164 387 246 396
rect 164 353 197 387
rect 231 353 246 387
rect 164 344 246 353
rect 413 391 471 403
rect 413 357 425 391
rect 459 357 471 391
rect 413 345 471 357
rect 106 338 246 344
rect 425 267 459 345
rect 413 255 471 267
rect 413 221 425 255
rect 459 221 471 255
rect 413 209 471 221
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< via1 >>
rect 112 830 164 882
rect 112 344 164 396
<< metal2 >>
rect 110 882 166 968
rect 110 830 112 882
rect 164 830 166 882
rect 110 396 166 830
rect 110 344 112 396
rect 164 344 166 396
rect 110 120 166 344
<< labels >>
rlabel locali s 197 218 231 252 4 A
port 1 nsew
rlabel locali s 471 835 505 869 4 ISO
port 2 nsew
rlabel locali s 561 955 595 989 4 X
port 8 nsew
rlabel metal1 s 0 -48 736 48 4 VGND
port 4 nsew
rlabel metal1 s 0 1040 736 1136 4 VGND
port 4 nsew
rlabel metal1 s 0 496 736 592 4 VPWR
port 7 nsew
rlabel metal2 s 110 120 166 968 4 VDDL
port 3 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 6 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 736 1088
string GENERATOR jorel retarget, through scripts/gds2mag.tcl
string MASKHINTS_HVTP 0 827 736 838 0 711 477 827 0 583 157 711 359 615 477 711 388 583 477 615 0 533 152 583 0 261 121 533 228 505 312 555 388 533 472 583 679 555 736 827 548 505 736 555 223 473 312 505 223 377 341 473 543 377 736 505 223 261 736 377 0 250 736 261
string MASKHINTS_NPC 0 819 29 893 103 819 171 893 245 819 313 893 387 892 633 893 387 819 449 892 0 818 449 819 523 819 633 892 707 819 736 893 523 818 736 819 0 196 177 270 369 247 736 270 369 196 497 247 0 173 497 196 571 173 736 247
string MASKHINTS_NSDM 0 1066 736 1126 0 932 16 1066 0 886 436 932 720 886 736 1066 0 885 736 886 0 156 736 203 0 22 80 156 584 22 736 156 0 -38 736 22
string MASKHINTS_PSDM 0 816 736 817 0 700 436 816 0 522 116 700 720 566 736 816 0 272 80 522 584 388 736 566 264 272 736 388 0 271 736 272
<< end >>
