magic
tech sky130A
magscale 1 2
timestamp 2083213696
<< checkpaint >>
rect -1298 -1308 2034 2396
<< nwell >>
rect -38 261 774 827
<< pwell >>
rect 175 931 561 1067
rect 545 157 731 203
rect 5 21 731 157
rect 29 -17 63 21
<< scnmos >>
rect 253 957 283 1041
rect 353 957 383 1041
rect 453 957 483 1041
rect 83 47 113 131
rect 303 47 333 131
rect 403 47 433 131
rect 623 47 653 177
<< scpmoshvt >>
rect 253 591 283 675
rect 353 591 383 675
rect 83 297 113 497
rect 303 413 333 497
rect 403 413 433 497
rect 623 297 653 497
<< ndiff >>
rect 201 1016 253 1041
rect 201 982 209 1016
rect 243 982 253 1016
rect 201 957 253 982
rect 283 1012 353 1041
rect 283 978 301 1012
rect 335 978 353 1012
rect 283 957 353 978
rect 383 957 453 1041
rect 483 1016 535 1041
rect 483 982 493 1016
rect 527 982 535 1016
rect 483 957 535 982
rect 571 133 623 177
rect 31 110 83 131
rect 31 76 39 110
rect 73 76 83 110
rect 31 47 83 76
rect 113 106 165 131
rect 113 72 123 106
rect 157 72 165 106
rect 113 47 165 72
rect 251 106 303 131
rect 251 72 259 106
rect 293 72 303 106
rect 251 47 303 72
rect 333 110 403 131
rect 333 76 351 110
rect 385 76 403 110
rect 333 47 403 76
rect 433 106 485 131
rect 433 72 443 106
rect 477 72 485 106
rect 433 47 485 72
rect 571 99 579 133
rect 613 99 623 133
rect 571 47 623 99
rect 653 163 705 177
rect 653 129 663 163
rect 697 129 705 163
rect 653 95 705 129
rect 653 61 663 95
rect 697 61 705 95
rect 653 47 705 61
<< pdiff >>
rect 201 650 253 675
rect 201 616 209 650
rect 243 616 253 650
rect 201 591 253 616
rect 283 591 353 675
rect 383 654 435 675
rect 383 620 393 654
rect 427 620 435 654
rect 383 591 435 620
rect 31 444 83 497
rect 31 410 39 444
rect 73 410 83 444
rect 31 376 83 410
rect 31 342 39 376
rect 73 342 83 376
rect 31 297 83 342
rect 113 421 165 497
rect 113 387 123 421
rect 157 387 165 421
rect 251 468 303 497
rect 251 434 259 468
rect 293 434 303 468
rect 251 413 303 434
rect 333 413 403 497
rect 433 472 485 497
rect 433 438 443 472
rect 477 438 485 472
rect 433 413 485 438
rect 571 444 623 497
rect 113 353 165 387
rect 113 319 123 353
rect 157 319 165 353
rect 113 297 165 319
rect 571 410 579 444
rect 613 410 623 444
rect 571 376 623 410
rect 571 342 579 376
rect 613 342 623 376
rect 571 297 623 342
rect 653 482 705 497
rect 653 448 663 482
rect 697 448 705 482
rect 653 414 705 448
rect 653 380 663 414
rect 697 380 705 414
rect 653 346 705 380
rect 653 312 663 346
rect 697 312 705 346
rect 653 297 705 312
<< ndiffc >>
rect 209 982 243 1016
rect 301 978 335 1012
rect 493 982 527 1016
rect 39 76 73 110
rect 123 72 157 106
rect 259 72 293 106
rect 351 76 385 110
rect 443 72 477 106
rect 579 99 613 133
rect 663 129 697 163
rect 663 61 697 95
<< pdiffc >>
rect 209 616 243 650
rect 393 620 427 654
rect 39 410 73 444
rect 39 342 73 376
rect 123 387 157 421
rect 259 434 293 468
rect 443 438 477 472
rect 123 319 157 353
rect 579 410 613 444
rect 579 342 613 376
rect 663 448 697 482
rect 663 380 697 414
rect 663 312 697 346
<< poly >>
rect 253 1041 283 1067
rect 353 1041 383 1067
rect 453 1041 483 1067
rect 253 855 283 957
rect 199 839 283 855
rect 199 805 209 839
rect 243 805 283 839
rect 199 789 283 805
rect 253 675 283 789
rect 353 823 383 957
rect 453 935 483 957
rect 453 919 537 935
rect 453 885 493 919
rect 527 885 537 919
rect 453 869 537 885
rect 353 807 437 823
rect 353 773 393 807
rect 427 773 437 807
rect 353 757 437 773
rect 353 675 383 757
rect 253 565 283 591
rect 353 565 383 591
rect 83 497 113 523
rect 303 497 333 523
rect 403 497 433 523
rect 623 497 653 523
rect 83 266 113 297
rect 303 266 333 413
rect 83 250 167 266
rect 83 216 123 250
rect 157 216 167 250
rect 83 200 167 216
rect 231 250 333 266
rect 231 216 241 250
rect 275 216 333 250
rect 231 200 333 216
rect 83 131 113 200
rect 303 131 333 200
rect 403 265 433 413
rect 623 265 653 297
rect 403 249 487 265
rect 403 215 443 249
rect 477 215 487 249
rect 403 199 487 215
rect 623 249 707 265
rect 623 215 663 249
rect 697 215 707 249
rect 623 199 707 215
rect 403 131 433 199
rect 623 177 653 199
rect 83 21 113 47
rect 303 21 333 47
rect 403 21 433 47
rect 623 21 653 47
<< polycont >>
rect 209 805 243 839
rect 493 885 527 919
rect 393 773 427 807
rect 123 216 157 250
rect 241 216 275 250
rect 443 215 477 249
rect 663 215 697 249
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
rect 209 1016 243 1071
rect 209 966 243 982
rect 301 1012 335 1028
rect 301 907 335 978
rect 493 1016 527 1071
rect 493 966 527 982
rect 125 873 335 907
rect 477 885 493 919
rect 527 885 543 919
rect 39 444 73 791
rect 125 739 159 873
rect 193 805 209 839
rect 243 805 311 839
rect 125 705 209 739
rect 209 650 243 666
rect 209 561 243 616
rect 107 527 121 561
rect 155 527 243 561
rect 277 484 311 805
rect 377 773 393 791
rect 427 773 443 807
rect 345 670 379 705
rect 345 654 427 670
rect 345 636 393 654
rect 427 620 545 638
rect 393 604 545 620
rect 345 527 397 561
rect 431 527 477 561
rect 259 468 311 484
rect 39 376 73 410
rect 39 110 73 342
rect 123 421 157 437
rect 293 452 311 468
rect 443 472 477 527
rect 293 434 385 452
rect 259 418 385 434
rect 443 422 477 438
rect 123 303 157 319
rect 107 250 173 255
rect 213 250 291 255
rect 107 216 123 250
rect 157 216 241 250
rect 275 216 291 250
rect 351 249 385 418
rect 511 317 545 604
rect 579 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 663 482 697 527
rect 459 283 545 317
rect 579 444 615 460
rect 613 410 615 444
rect 579 376 615 410
rect 613 342 615 376
rect 579 335 615 342
rect 613 326 615 335
rect 663 414 697 448
rect 663 346 697 380
rect 663 296 697 312
rect 459 249 493 283
rect 351 215 359 249
rect 427 215 443 249
rect 477 215 493 249
rect 561 215 663 249
rect 697 215 713 249
rect 39 60 73 76
rect 123 106 157 122
rect 123 17 157 72
rect 259 106 293 122
rect 259 17 293 72
rect 351 110 385 215
rect 663 163 697 179
rect 579 133 595 149
rect 351 60 385 76
rect 443 106 477 122
rect 579 83 613 99
rect 663 95 697 129
rect 443 17 477 72
rect 663 17 697 61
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
rect 493 885 527 919
rect 39 791 73 825
rect 209 705 243 739
rect 121 527 155 561
rect 377 807 411 825
rect 377 791 393 807
rect 393 791 411 807
rect 345 705 379 739
rect 397 527 431 561
rect 123 353 157 387
rect 581 527 615 561
rect 673 527 707 561
rect 579 301 613 335
rect 359 215 393 249
rect 527 215 561 249
rect 595 133 629 149
rect 595 115 613 133
rect 613 115 629 133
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
rect 106 928 542 934
rect 106 876 112 928
rect 164 919 542 928
rect 164 885 493 919
rect 527 885 542 919
rect 164 876 542 885
rect 106 870 542 876
rect 27 825 85 837
rect 365 825 423 837
rect 27 791 39 825
rect 73 791 377 825
rect 411 791 423 825
rect 27 779 85 791
rect 365 779 423 791
rect 197 739 255 751
rect 333 739 391 751
rect 197 705 209 739
rect 243 705 345 739
rect 379 705 391 739
rect 197 693 255 705
rect 333 693 391 705
rect 0 561 736 592
rect 0 527 121 561
rect 155 527 397 561
rect 431 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 106 396 172 402
rect 106 344 112 396
rect 164 344 172 396
rect 106 338 172 344
rect 567 335 625 347
rect 567 301 579 335
rect 613 301 635 335
rect 567 289 635 301
rect 347 249 405 261
rect 515 249 573 261
rect 347 215 359 249
rect 393 215 527 249
rect 561 215 573 249
rect 347 203 405 215
rect 515 203 573 215
rect 601 161 635 289
rect 583 149 641 161
rect 583 115 595 149
rect 629 115 641 149
rect 583 103 641 115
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
rect 112 876 164 928
rect 112 387 164 396
rect 112 353 123 387
rect 123 353 157 387
rect 157 353 164 387
rect 112 344 164 353
<< metal2 >>
rect 110 928 166 968
rect 110 876 112 928
rect 164 876 166 928
rect 110 396 166 876
rect 110 344 112 396
rect 164 344 166 396
rect 110 120 166 344
<< labels >>
rlabel locali s 123 218 157 252 4 A
port 1 nsew
rlabel locali s 579 99 613 133 4 X
port 7 nsew
rlabel metal1 s 0 -48 736 48 4 VGND
port 3 nsew
rlabel metal1 s 0 1040 736 1136 4 VGND
port 3 nsew
rlabel metal1 s 0 496 736 592 4 VPWR
port 6 nsew
rlabel metal2 s 110 120 166 968 4 VDDL
port 2 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 736 1088
string GENERATOR jorel retarget, through scripts/gds2mag.tcl
string MASKHINTS_HVTP 0 711 736 838 0 631 217 711 0 533 145 631 419 533 736 711 0 261 47 533 149 377 267 457 469 377 587 533 149 261 587 377 689 261 736 533 0 250 736 261
string MASKHINTS_NPC 0 873 473 939 0 859 393 873 547 865 736 939 0 785 189 859 263 827 393 859 263 785 373 827 527 819 736 865 0 753 373 785 447 753 736 819 0 196 103 270 295 269 736 270 295 196 423 269 0 195 423 196 497 195 643 269 717 195 736 269
string MASKHINTS_NSDM 0 1066 736 1126 0 932 176 1066 560 932 736 1066 0 885 736 932 0 202 736 203 0 156 546 202 0 22 6 156 730 22 736 202 0 -38 736 22
string MASKHINTS_PSDM 0 700 736 817 0 628 176 700 0 522 145 628 460 522 736 700 0 272 6 522 190 272 546 388 730 272 736 522 0 271 736 272
<< end >>
