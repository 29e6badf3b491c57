magic
tech sky130A
magscale 1 2
timestamp 1797799930
<< checkpaint >>
rect -1260 2386 1904 2396
rect -1298 -716 1942 2386
rect -1285 -1090 1929 -716
rect -1260 -1308 1904 -1090
<< nwell >>
rect -38 544 682 1126
<< nmos >>
rect 80 369 110 453
rect 172 369 202 453
rect 258 369 288 453
rect 356 369 386 453
rect 442 369 472 453
rect 528 369 558 453
rect 80 78 110 162
rect 172 78 202 162
rect 258 78 288 162
rect 356 78 386 162
<< pmoshvt >>
rect 442 580 472 780
rect 528 580 558 780
<< ndiff >>
rect 27 428 80 453
rect 27 394 35 428
rect 69 394 80 428
rect 27 369 80 394
rect 110 369 172 453
rect 202 428 258 453
rect 202 394 213 428
rect 247 394 258 428
rect 202 369 258 394
rect 288 428 356 453
rect 288 394 305 428
rect 339 394 356 428
rect 288 369 356 394
rect 386 428 442 453
rect 386 394 397 428
rect 431 394 442 428
rect 386 369 442 394
rect 472 428 528 453
rect 472 394 483 428
rect 517 394 528 428
rect 472 369 528 394
rect 558 428 611 453
rect 558 394 569 428
rect 603 394 611 428
rect 558 369 611 394
rect 27 137 80 162
rect 27 103 35 137
rect 69 103 80 137
rect 27 78 80 103
rect 110 78 172 162
rect 202 137 258 162
rect 202 103 213 137
rect 247 103 258 137
rect 202 78 258 103
rect 288 137 356 162
rect 288 103 305 137
rect 339 103 356 137
rect 288 78 356 103
rect 386 137 439 162
rect 386 103 397 137
rect 431 103 439 137
rect 386 78 439 103
<< pdiff >>
rect 389 766 442 780
rect 389 732 397 766
rect 431 732 442 766
rect 389 698 442 732
rect 389 664 397 698
rect 431 664 442 698
rect 389 630 442 664
rect 389 596 397 630
rect 431 596 442 630
rect 389 580 442 596
rect 472 766 528 780
rect 472 732 483 766
rect 517 732 528 766
rect 472 698 528 732
rect 472 664 483 698
rect 517 664 528 698
rect 472 630 528 664
rect 472 596 483 630
rect 517 596 528 630
rect 472 580 528 596
rect 558 766 611 780
rect 558 732 569 766
rect 603 732 611 766
rect 558 698 611 732
rect 558 664 569 698
rect 603 664 611 698
rect 558 630 611 664
rect 558 596 569 630
rect 603 596 611 630
rect 558 580 611 596
<< ndiffc >>
rect 35 394 69 428
rect 213 394 247 428
rect 305 394 339 428
rect 397 394 431 428
rect 483 394 517 428
rect 569 394 603 428
rect 35 103 69 137
rect 213 103 247 137
rect 305 103 339 137
rect 397 103 431 137
<< pdiffc >>
rect 397 732 431 766
rect 397 664 431 698
rect 397 596 431 630
rect 483 732 517 766
rect 483 664 517 698
rect 483 596 517 630
rect 569 732 603 766
rect 569 664 603 698
rect 569 596 603 630
<< poly >>
rect 430 946 484 962
rect 430 912 440 946
rect 474 912 484 946
rect 430 896 484 912
rect 442 780 472 896
rect 528 780 558 806
rect 80 453 110 479
rect 172 453 202 479
rect 258 453 288 479
rect 356 453 386 479
rect 442 453 472 580
rect 528 543 558 580
rect 514 527 568 543
rect 514 493 524 527
rect 558 493 568 527
rect 514 477 568 493
rect 528 453 558 477
rect 80 320 110 369
rect 66 304 120 320
rect 66 270 76 304
rect 110 270 120 304
rect 66 254 120 270
rect 80 162 110 254
rect 172 252 202 369
rect 258 320 288 369
rect 258 304 312 320
rect 258 270 268 304
rect 302 270 312 304
rect 258 254 312 270
rect 162 236 216 252
rect 162 202 172 236
rect 206 202 216 236
rect 162 186 216 202
rect 172 162 202 186
rect 258 162 288 254
rect 356 252 386 369
rect 442 343 472 369
rect 528 343 558 369
rect 356 236 410 252
rect 356 202 366 236
rect 400 202 410 236
rect 356 186 410 202
rect 356 162 386 186
rect 80 52 110 78
rect 172 52 202 78
rect 258 52 288 78
rect 356 52 386 78
<< polycont >>
rect 440 912 474 946
rect 524 493 558 527
rect 76 270 110 304
rect 268 270 302 304
rect 172 202 206 236
rect 366 202 400 236
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 644 1105
rect 424 912 440 946
rect 474 912 603 946
rect 397 766 431 782
rect 397 698 431 732
rect 397 630 431 664
rect 397 527 431 596
rect 483 766 517 782
rect 483 702 517 732
rect 483 630 517 664
rect 483 577 517 596
rect 569 766 603 912
rect 569 698 603 732
rect 569 630 603 664
rect 603 596 626 610
rect 569 576 626 596
rect 524 527 558 543
rect 397 496 524 527
rect 213 493 524 496
rect 213 462 431 493
rect 524 477 558 493
rect 35 428 69 444
rect 35 378 69 394
rect 213 428 247 462
rect 397 428 431 462
rect 592 444 626 576
rect 569 428 626 444
rect 289 394 305 428
rect 339 394 355 428
rect 467 394 483 428
rect 517 394 533 428
rect 603 394 626 428
rect 213 378 247 394
rect 397 378 431 394
rect 29 304 63 344
rect 29 270 76 304
rect 110 270 126 304
rect 213 270 268 304
rect 302 270 318 304
rect 397 236 431 344
rect 121 202 172 236
rect 206 202 222 236
rect 350 202 366 236
rect 400 202 431 236
rect 569 155 603 394
rect 35 137 69 153
rect 35 87 69 103
rect 213 137 247 153
rect 397 137 603 155
rect 289 103 305 137
rect 339 103 355 137
rect 431 121 603 137
rect 213 51 247 103
rect 305 17 339 103
rect 397 87 431 103
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 483 698 517 702
rect 483 668 517 698
rect 483 596 517 630
rect 35 394 69 428
rect 305 394 339 428
rect 483 394 517 428
rect 35 103 69 137
rect 213 103 247 137
rect 397 103 431 137
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 1105 644 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 644 1105
rect 0 1040 644 1071
rect 474 910 526 916
rect 474 702 526 858
rect 474 668 483 702
rect 517 668 526 702
rect 474 630 526 668
rect 474 596 483 630
rect 517 596 526 630
rect 474 581 526 596
rect 23 462 523 500
rect 23 428 81 462
rect 23 394 35 428
rect 69 394 81 428
rect 23 388 81 394
rect 293 428 351 434
rect 293 394 305 428
rect 339 394 351 428
rect 26 230 78 236
rect 26 137 78 178
rect 293 230 351 394
rect 293 178 296 230
rect 348 178 351 230
rect 293 172 351 178
rect 477 428 523 462
rect 477 394 483 428
rect 517 394 523 428
rect 26 103 35 137
rect 69 103 78 137
rect 26 91 78 103
rect 201 137 443 143
rect 201 103 213 137
rect 247 103 397 137
rect 431 103 443 137
rect 201 97 443 103
rect 477 48 523 394
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< via1 >>
rect 474 858 526 910
rect 26 178 78 230
rect 296 178 348 230
<< metal2 >>
rect 0 912 644 914
rect 0 856 18 912
rect 74 856 110 912
rect 166 856 202 912
rect 258 856 294 912
rect 350 856 386 912
rect 442 910 478 912
rect 442 858 474 910
rect 442 856 478 858
rect 534 856 570 912
rect 626 856 644 912
rect 0 854 644 856
rect 0 776 644 778
rect 0 720 18 776
rect 74 720 110 776
rect 166 720 202 776
rect 258 720 294 776
rect 350 720 386 776
rect 442 720 478 776
rect 534 720 570 776
rect 626 720 644 776
rect 0 718 644 720
rect 0 232 644 234
rect 0 176 18 232
rect 74 230 110 232
rect 78 178 110 230
rect 74 176 110 178
rect 166 176 202 232
rect 258 176 294 232
rect 350 176 386 232
rect 442 176 478 232
rect 534 176 570 232
rect 626 176 644 232
rect 0 174 644 176
<< via2 >>
rect 18 856 74 912
rect 110 856 166 912
rect 202 856 258 912
rect 294 856 350 912
rect 386 856 442 912
rect 478 910 534 912
rect 478 858 526 910
rect 526 858 534 910
rect 478 856 534 858
rect 570 856 626 912
rect 18 720 74 776
rect 110 720 166 776
rect 202 720 258 776
rect 294 720 350 776
rect 386 720 442 776
rect 478 720 534 776
rect 570 720 626 776
rect 18 230 74 232
rect 18 178 26 230
rect 26 178 74 230
rect 18 176 74 178
rect 110 176 166 232
rect 202 176 258 232
rect 294 230 350 232
rect 294 178 296 230
rect 296 178 348 230
rect 348 178 350 230
rect 294 176 350 178
rect 386 176 442 232
rect 478 176 534 232
rect 570 176 626 232
<< metal3 >>
rect -25 912 669 918
rect -25 856 18 912
rect 74 856 110 912
rect 166 856 202 912
rect 258 856 294 912
rect 350 856 386 912
rect 442 856 478 912
rect 534 856 570 912
rect 626 856 669 912
rect -25 850 669 856
rect -25 776 669 782
rect -25 720 18 776
rect 74 720 110 776
rect 166 720 202 776
rect 258 720 294 776
rect 350 720 386 776
rect 442 720 478 776
rect 534 720 570 776
rect 626 720 669 776
rect -25 714 669 720
rect -25 232 669 238
rect -25 176 18 232
rect 74 176 110 232
rect 166 176 202 232
rect 258 176 294 232
rect 350 176 386 232
rect 442 176 478 232
rect 534 176 570 232
rect 626 176 669 232
rect -25 170 669 176
<< labels >>
rlabel metal1 s 0 -48 644 48 0 VGND
port 10 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 644 1136 0 VPWR
port 11 nsew power bidirectional abutment
rlabel metal3 s -25 850 669 918 0 PC
port 7 nsew power bidirectional abutment
rlabel metal2 s 0 854 644 914 0 PC
port 7 nsew power bidirectional abutment
rlabel metal3 s -25 714 669 782 0 PC_B
port 8 nsew power bidirectional abutment
rlabel metal2 s 0 718 644 778 0 PC_B
port 8 nsew power bidirectional abutment
rlabel metal3 s -25 170 669 238 0 VCC
port 9 nsew power bidirectional abutment
rlabel metal2 s 0 174 644 234 0 VCC
port 9 nsew power bidirectional abutment
rlabel locali s 29 270 63 344 0 A
port 1 nsew signal input
rlabel locali s 213 270 247 304 0 A_N
port 2 nsew signal input
rlabel locali s 121 202 155 236 0 B
port 3 nsew signal input
rlabel locali s 397 202 431 344 0 B_N
port 4 nsew signal input
rlabel locali s 213 51 247 103 0 Y
port 5 nsew signal output
rlabel locali s 397 528 431 577 0 Y_N
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 1088
string LEFclass CORE
string LEFsite sbl16t
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 544 644 1126
string MASKHINTS_NSDM 0 890 644 1050 0 -38 644 501
string MASKHINTS_PSDM 0 1050 644 1126 0 554 644 890
string MASKHINTS_STDCELL 0 0 644 1088
<< end >>
