magic
tech sky130A
magscale 1 2
timestamp 2083213696
<< checkpaint >>
rect -1298 -1308 2126 2396
<< nwell >>
rect -38 261 866 827
<< pwell >>
rect 161 931 667 1067
rect 481 885 667 931
rect 111 21 717 157
rect 29 -17 63 17
<< scnmos >>
rect 239 957 269 1041
rect 339 957 369 1041
rect 559 911 589 1041
rect 189 47 219 131
rect 409 47 439 131
rect 509 47 539 131
rect 609 47 639 131
<< scpmoshvt >>
rect 239 591 269 675
rect 339 591 369 675
rect 559 591 589 791
rect 189 297 219 497
rect 509 413 539 497
rect 609 413 639 497
<< ndiff >>
rect 187 1016 239 1041
rect 187 982 195 1016
rect 229 982 239 1016
rect 187 957 239 982
rect 269 1012 339 1041
rect 269 978 287 1012
rect 321 978 339 1012
rect 269 957 339 978
rect 369 1016 421 1041
rect 369 982 379 1016
rect 413 982 421 1016
rect 369 957 421 982
rect 507 989 559 1041
rect 507 955 515 989
rect 549 955 559 989
rect 507 911 559 955
rect 589 1027 641 1041
rect 589 993 599 1027
rect 633 993 641 1027
rect 589 959 641 993
rect 589 925 599 959
rect 633 925 641 959
rect 589 911 641 925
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
rect 507 746 559 791
rect 507 712 515 746
rect 549 712 559 746
rect 507 678 559 712
rect 187 654 239 675
rect 187 620 195 654
rect 229 620 239 654
rect 187 591 239 620
rect 269 591 339 675
rect 369 650 421 675
rect 369 616 379 650
rect 413 616 421 650
rect 369 591 421 616
rect 507 644 515 678
rect 549 644 559 678
rect 507 591 559 644
rect 589 776 641 791
rect 589 742 599 776
rect 633 742 641 776
rect 589 708 641 742
rect 589 674 599 708
rect 633 674 641 708
rect 589 640 641 674
rect 589 606 599 640
rect 633 606 641 640
rect 589 591 641 606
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
rect 195 982 229 1016
rect 287 978 321 1012
rect 379 982 413 1016
rect 515 955 549 989
rect 599 993 633 1027
rect 599 925 633 959
rect 145 72 179 106
rect 229 76 263 110
rect 365 72 399 106
rect 557 76 591 110
rect 649 72 683 106
<< pdiffc >>
rect 515 712 549 746
rect 195 620 229 654
rect 379 616 413 650
rect 515 644 549 678
rect 599 742 633 776
rect 599 674 633 708
rect 599 606 633 640
rect 145 387 179 421
rect 145 319 179 353
rect 229 410 263 444
rect 465 434 499 468
rect 649 438 683 472
rect 229 342 263 376
<< poly >>
rect 239 1041 269 1067
rect 339 1041 369 1067
rect 559 1041 589 1067
rect 239 888 269 957
rect 185 872 269 888
rect 185 838 195 872
rect 229 838 269 872
rect 185 822 269 838
rect 239 675 269 822
rect 339 889 369 957
rect 559 889 589 911
rect 339 873 423 889
rect 339 839 379 873
rect 413 839 423 873
rect 339 823 423 839
rect 559 873 643 889
rect 559 839 599 873
rect 633 839 643 873
rect 559 823 643 839
rect 339 675 369 823
rect 559 791 589 823
rect 239 565 269 591
rect 339 565 369 591
rect 559 565 589 591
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
rect 195 838 229 872
rect 379 839 413 873
rect 599 839 633 873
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
rect 195 1016 229 1071
rect 195 966 229 982
rect 287 1012 321 1028
rect 179 867 195 872
rect 77 838 195 867
rect 229 838 247 872
rect 77 833 247 838
rect 77 255 111 833
rect 287 670 321 978
rect 379 1016 413 1071
rect 599 1027 633 1071
rect 379 966 413 982
rect 489 989 549 1005
rect 489 955 515 989
rect 489 939 549 955
rect 363 839 379 873
rect 413 839 481 873
rect 195 654 345 670
rect 229 636 345 654
rect 195 604 229 620
rect 145 527 213 561
rect 247 527 277 561
rect 229 444 263 460
rect 145 421 179 437
rect 145 303 179 319
rect 229 376 263 410
rect 229 293 263 342
rect 311 295 345 636
rect 379 650 413 666
rect 379 561 413 616
rect 447 484 481 839
rect 515 746 549 939
rect 599 959 633 993
rect 599 909 633 925
rect 583 839 599 873
rect 633 839 751 873
rect 515 678 549 712
rect 515 628 549 644
rect 599 776 633 792
rect 599 708 633 742
rect 599 640 633 674
rect 599 561 633 606
rect 515 527 581 561
rect 615 527 683 561
rect 447 468 499 484
rect 447 450 465 468
rect 649 472 683 527
rect 499 434 591 452
rect 465 418 591 434
rect 649 422 683 438
rect 557 363 591 418
rect 717 295 751 839
rect 229 259 243 293
rect 311 261 751 295
rect 77 250 177 255
rect 77 221 127 250
rect 111 216 127 221
rect 161 216 177 250
rect 145 106 179 122
rect 145 17 179 72
rect 229 110 263 259
rect 633 227 699 261
rect 349 169 365 203
rect 399 169 415 203
rect 489 193 507 227
rect 541 193 557 227
rect 633 193 649 227
rect 683 193 699 227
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
rect 213 527 247 561
rect 145 353 179 387
rect 379 527 413 561
rect 581 527 615 561
rect 557 329 591 363
rect 243 259 277 293
rect 365 169 399 203
rect 455 193 489 227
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
rect 0 561 828 592
rect 0 527 213 561
rect 247 527 379 561
rect 413 527 581 561
rect 615 527 828 561
rect 0 496 828 527
rect 106 396 194 402
rect 106 344 112 396
rect 164 387 194 396
rect 179 353 194 387
rect 164 344 194 353
rect 106 338 194 344
rect 545 363 603 375
rect 545 329 557 363
rect 591 329 603 363
rect 545 317 603 329
rect 231 293 289 305
rect 231 259 243 293
rect 277 259 489 293
rect 231 247 289 259
rect 443 239 489 259
rect 443 227 501 239
rect 106 212 414 218
rect 106 160 112 212
rect 164 203 414 212
rect 164 169 365 203
rect 399 169 414 203
rect 443 193 455 227
rect 489 193 501 227
rect 443 181 501 193
rect 557 171 591 317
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
rlabel locali s 515 955 549 989 4 X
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
string MASKHINTS_HVTP 0 827 828 838 0 711 523 827 0 596 203 711 405 631 523 711 0 533 191 596 0 261 153 533 267 492 401 555 625 533 828 827 255 457 401 492 255 377 473 457 675 377 828 533 255 261 828 377 0 250 828 261
string MASKHINTS_NPC 0 892 359 893 0 818 175 892 249 819 359 892 433 819 579 893 653 819 828 893 249 818 828 819 0 196 107 270 181 247 828 270 181 223 487 247 181 196 345 223 0 149 345 196 419 173 487 223 561 173 629 247 703 173 828 247 419 149 828 173
string MASKHINTS_NSDM 0 1066 828 1126 0 932 162 1066 0 886 482 932 666 886 828 1066 0 885 828 886 0 156 828 203 0 22 112 156 716 22 828 156 0 -38 828 22
string MASKHINTS_PSDM 0 816 828 817 0 700 482 816 0 522 162 700 0 272 112 522 296 460 401 566 666 522 828 816 296 388 432 460 716 388 828 522 296 272 828 388 0 271 828 272
<< end >>
