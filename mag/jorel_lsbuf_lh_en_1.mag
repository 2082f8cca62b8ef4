magic
tech sky130A
magscale 1 2
timestamp 2083213696
<< checkpaint >>
rect -1298 -1308 2126 2396
<< nwell >>
rect -38 261 866 827
<< pwell >>
rect 91 931 717 1067
rect 431 885 717 931
rect 105 21 707 157
rect 29 -17 63 17
<< scnmos >>
rect 169 957 203 1041
rect 269 957 303 1041
rect 509 911 539 1041
rect 609 911 639 1041
rect 183 47 213 131
rect 403 47 437 131
rect 495 47 529 131
rect 595 47 629 131
<< scpmoshvt >>
rect 169 591 219 675
rect 269 591 319 675
rect 509 591 559 791
rect 609 591 659 791
rect 183 297 213 497
rect 495 413 545 497
rect 595 413 645 497
<< ndiff >>
rect 117 1016 169 1041
rect 117 982 125 1016
rect 159 982 169 1016
rect 117 957 169 982
rect 203 1012 269 1041
rect 203 978 219 1012
rect 253 978 269 1012
rect 203 957 269 978
rect 303 1016 355 1041
rect 303 982 313 1016
rect 347 982 355 1016
rect 303 957 355 982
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
rect 131 106 183 131
rect 131 72 139 106
rect 173 72 183 106
rect 131 47 183 72
rect 213 110 265 131
rect 213 76 223 110
rect 257 76 265 110
rect 213 47 265 76
rect 351 106 403 131
rect 351 72 359 106
rect 393 72 403 106
rect 351 47 403 72
rect 437 47 495 131
rect 529 110 595 131
rect 529 76 545 110
rect 579 76 595 110
rect 529 47 595 76
rect 629 106 681 131
rect 629 72 639 106
rect 673 72 681 106
rect 629 47 681 72
<< pdiff >>
rect 457 776 509 791
rect 457 742 465 776
rect 499 742 509 776
rect 457 708 509 742
rect 117 654 169 675
rect 117 620 125 654
rect 159 620 169 654
rect 117 591 169 620
rect 219 591 269 675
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
rect 559 591 609 791
rect 659 746 711 791
rect 659 712 669 746
rect 703 712 711 746
rect 659 678 711 712
rect 659 644 669 678
rect 703 644 711 678
rect 659 591 711 644
rect 131 421 183 497
rect 131 387 139 421
rect 173 387 183 421
rect 131 353 183 387
rect 131 319 139 353
rect 173 319 183 353
rect 131 297 183 319
rect 213 444 265 497
rect 213 410 223 444
rect 257 410 265 444
rect 443 468 495 497
rect 443 434 451 468
rect 485 434 495 468
rect 443 413 495 434
rect 545 413 595 497
rect 645 472 697 497
rect 645 438 655 472
rect 689 438 697 472
rect 645 413 697 438
rect 213 376 265 410
rect 213 342 223 376
rect 257 342 265 376
rect 213 297 265 342
<< ndiffc >>
rect 125 982 159 1016
rect 219 978 253 1012
rect 313 982 347 1016
rect 465 993 499 1027
rect 465 925 499 959
rect 557 955 591 989
rect 649 993 683 1027
rect 649 925 683 959
rect 139 72 173 106
rect 223 76 257 110
rect 359 72 393 106
rect 545 76 579 110
rect 639 72 673 106
<< pdiffc >>
rect 465 742 499 776
rect 125 620 159 654
rect 329 616 363 650
rect 465 674 499 708
rect 465 606 499 640
rect 669 712 703 746
rect 669 644 703 678
rect 139 387 173 421
rect 139 319 173 353
rect 223 410 257 444
rect 451 434 485 468
rect 655 438 689 472
rect 223 342 257 376
<< poly >>
rect 169 1041 203 1067
rect 269 1041 303 1067
rect 509 1041 539 1067
rect 609 1041 639 1067
rect 169 888 203 957
rect 269 889 303 957
rect 111 872 219 888
rect 111 838 121 872
rect 155 838 219 872
rect 111 822 219 838
rect 169 675 219 822
rect 269 873 355 889
rect 509 888 539 911
rect 609 889 639 911
rect 269 839 311 873
rect 345 839 355 873
rect 269 823 355 839
rect 455 872 559 888
rect 455 838 465 872
rect 499 838 559 872
rect 269 675 319 823
rect 455 822 559 838
rect 509 791 559 822
rect 609 873 693 889
rect 609 839 649 873
rect 683 839 693 873
rect 609 823 693 839
rect 609 791 659 823
rect 169 565 219 591
rect 269 565 319 591
rect 509 565 559 591
rect 609 565 659 591
rect 183 497 213 523
rect 495 497 545 523
rect 595 497 645 523
rect 183 266 213 297
rect 111 250 213 266
rect 111 216 121 250
rect 155 216 213 250
rect 495 243 545 413
rect 485 227 545 243
rect 111 200 213 216
rect 183 131 213 200
rect 351 203 437 219
rect 351 169 361 203
rect 395 169 437 203
rect 485 193 495 227
rect 529 193 545 227
rect 485 177 545 193
rect 595 243 645 413
rect 595 227 681 243
rect 595 193 637 227
rect 671 193 681 227
rect 595 177 681 193
rect 351 153 437 169
rect 403 131 437 153
rect 495 131 529 177
rect 595 131 629 177
rect 183 21 213 47
rect 403 21 437 47
rect 495 21 529 47
rect 595 21 629 47
<< polycont >>
rect 121 838 155 872
rect 311 839 345 873
rect 465 838 499 872
rect 649 839 683 873
rect 121 216 155 250
rect 361 169 395 203
rect 495 193 529 227
rect 637 193 671 227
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
rect 125 1016 159 1071
rect 125 966 159 982
rect 219 1012 253 1028
rect 105 867 121 872
rect 57 838 121 867
rect 155 838 171 872
rect 57 833 171 838
rect 57 255 91 833
rect 219 781 253 978
rect 313 1016 347 1071
rect 313 966 347 982
rect 465 1027 499 1071
rect 649 1027 683 1071
rect 465 959 499 993
rect 557 989 591 1005
rect 557 939 581 955
rect 649 959 683 993
rect 465 909 499 925
rect 649 909 683 925
rect 295 839 311 873
rect 345 867 361 873
rect 357 839 361 867
rect 449 838 465 872
rect 499 838 523 872
rect 449 833 523 838
rect 557 839 649 873
rect 683 839 699 873
rect 219 747 397 781
rect 465 776 499 792
rect 219 670 253 747
rect 557 781 591 839
rect 591 747 621 781
rect 465 708 499 742
rect 125 654 253 670
rect 159 636 253 654
rect 329 650 363 666
rect 125 604 159 620
rect 329 561 363 616
rect 125 527 213 561
rect 247 527 305 561
rect 339 527 363 561
rect 397 484 431 661
rect 465 640 499 674
rect 465 561 499 606
rect 465 527 489 561
rect 523 527 553 561
rect 397 468 485 484
rect 223 444 257 460
rect 397 450 451 468
rect 139 421 173 437
rect 139 303 173 319
rect 223 381 257 410
rect 223 376 383 381
rect 257 347 383 376
rect 57 250 171 255
rect 57 221 121 250
rect 105 216 121 221
rect 155 216 171 250
rect 139 106 173 122
rect 139 17 173 72
rect 223 110 257 342
rect 451 295 485 434
rect 519 227 553 347
rect 345 169 361 203
rect 395 169 411 203
rect 479 193 495 227
rect 529 193 553 227
rect 587 227 621 747
rect 703 771 707 805
rect 669 746 707 771
rect 703 728 707 746
rect 669 678 703 712
rect 669 628 703 644
rect 655 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 655 472 689 527
rect 655 422 689 438
rect 587 193 637 227
rect 671 193 687 227
rect 485 125 579 159
rect 223 60 257 76
rect 359 106 393 122
rect 359 17 393 72
rect 545 110 579 125
rect 545 60 579 76
rect 639 106 673 122
rect 639 17 673 72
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
rect 323 839 345 867
rect 345 839 357 867
rect 323 833 357 839
rect 397 747 431 781
rect 557 747 591 781
rect 213 527 247 561
rect 305 527 339 561
rect 397 661 431 695
rect 489 527 523 561
rect 139 353 173 387
rect 383 347 417 381
rect 451 261 485 295
rect 519 347 553 381
rect 361 169 395 203
rect 669 771 703 805
rect 673 527 707 561
rect 765 527 799 561
rect 451 125 485 159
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
rect 615 939 703 973
rect 569 927 627 939
rect 311 867 369 879
rect 311 833 323 867
rect 357 833 369 867
rect 311 821 369 833
rect 323 707 357 821
rect 669 817 703 939
rect 657 805 715 817
rect 385 781 443 793
rect 545 781 603 793
rect 385 747 397 781
rect 431 747 557 781
rect 591 747 603 781
rect 657 771 669 805
rect 703 771 715 805
rect 657 759 715 771
rect 385 735 443 747
rect 545 735 603 747
rect 323 695 443 707
rect 323 661 397 695
rect 431 661 443 695
rect 385 649 443 661
rect 0 561 828 592
rect 0 527 213 561
rect 247 527 305 561
rect 339 527 489 561
rect 523 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 496 828 527
rect 106 396 188 402
rect 106 344 112 396
rect 164 387 188 396
rect 173 353 188 387
rect 164 344 188 353
rect 106 338 188 344
rect 371 381 429 393
rect 507 381 565 393
rect 371 347 383 381
rect 417 347 519 381
rect 553 347 565 381
rect 371 335 429 347
rect 507 335 565 347
rect 439 295 497 307
rect 439 261 451 295
rect 485 261 497 295
rect 439 249 497 261
rect 106 212 410 218
rect 106 160 112 212
rect 164 203 410 212
rect 164 169 361 203
rect 395 169 410 203
rect 451 171 485 249
rect 164 160 410 169
rect 106 154 410 160
rect 439 159 497 171
rect 439 125 451 159
rect 485 125 497 159
rect 439 113 497 125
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
rect 112 353 139 387
rect 139 353 164 387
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
rlabel locali s 121 218 155 252 4 A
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
string MASKHINTS_HVTP 0 827 828 838 0 711 473 827 0 555 133 711 355 555 473 711 695 555 828 827 0 261 147 555 249 533 473 555 249 377 459 533 681 377 828 555 249 261 828 377 0 250 828 261
string MASKHINTS_NPC 0 892 291 893 0 818 101 892 175 819 291 892 365 892 629 893 365 819 445 892 175 818 445 819 519 819 629 892 703 819 828 893 519 818 828 819 0 196 101 270 175 247 828 270 175 223 475 247 175 196 341 223 0 149 341 196 415 173 475 223 549 173 617 247 691 173 828 247 415 149 828 173
string MASKHINTS_NSDM 0 1066 828 1126 0 932 92 1066 0 886 432 932 716 886 828 1066 0 885 828 886 0 156 828 203 0 22 106 156 706 22 828 156 0 -38 828 22
string MASKHINTS_PSDM 0 816 828 817 0 700 432 816 0 566 92 700 736 566 828 816 0 272 106 566 290 388 418 506 722 388 828 566 290 272 828 388 0 271 828 272
<< end >>
