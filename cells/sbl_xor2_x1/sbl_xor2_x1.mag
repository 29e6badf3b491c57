magic
tech sky130A
magscale 1 2
timestamp 1797799162
<< checkpaint >>
rect -1260 2386 2180 2396
rect -1298 -716 2218 2386
rect -1285 -1090 2205 -716
rect -1260 -1308 2180 -1090
<< nwell >>
rect -38 544 958 1126
<< nmos >>
rect 80 364 110 448
rect 166 364 196 448
rect 252 364 282 448
rect 338 364 368 448
rect 424 364 454 448
rect 510 364 540 448
rect 718 364 748 448
rect 804 364 834 448
rect 80 60 110 144
rect 166 60 196 144
rect 252 60 282 144
rect 338 60 368 144
rect 424 60 454 144
rect 510 60 540 144
<< pmos >>
rect 718 580 748 832
rect 804 580 834 832
<< ndiff >>
rect 27 423 80 448
rect 27 389 35 423
rect 69 389 80 423
rect 27 364 80 389
rect 110 423 166 448
rect 110 389 121 423
rect 155 389 166 423
rect 110 364 166 389
rect 196 423 252 448
rect 196 389 207 423
rect 241 389 252 423
rect 196 364 252 389
rect 282 423 338 448
rect 282 389 293 423
rect 327 389 338 423
rect 282 364 338 389
rect 368 423 424 448
rect 368 389 379 423
rect 413 389 424 423
rect 368 364 424 389
rect 454 423 510 448
rect 454 389 465 423
rect 499 389 510 423
rect 454 364 510 389
rect 540 423 593 448
rect 540 389 551 423
rect 585 389 593 423
rect 540 364 593 389
rect 665 423 718 448
rect 665 389 673 423
rect 707 389 718 423
rect 665 364 718 389
rect 748 423 804 448
rect 748 389 759 423
rect 793 389 804 423
rect 748 364 804 389
rect 834 423 887 448
rect 834 389 845 423
rect 879 389 887 423
rect 834 364 887 389
rect 27 119 80 144
rect 27 85 35 119
rect 69 85 80 119
rect 27 60 80 85
rect 110 119 166 144
rect 110 85 121 119
rect 155 85 166 119
rect 110 60 166 85
rect 196 119 252 144
rect 196 85 207 119
rect 241 85 252 119
rect 196 60 252 85
rect 282 119 338 144
rect 282 85 293 119
rect 327 85 338 119
rect 282 60 338 85
rect 368 119 424 144
rect 368 85 379 119
rect 413 85 424 119
rect 368 60 424 85
rect 454 119 510 144
rect 454 85 465 119
rect 499 85 510 119
rect 454 60 510 85
rect 540 119 593 144
rect 540 85 551 119
rect 585 85 593 119
rect 540 60 593 85
<< pdiff >>
rect 665 770 718 832
rect 665 736 673 770
rect 707 736 718 770
rect 665 702 718 736
rect 665 668 673 702
rect 707 668 718 702
rect 665 634 718 668
rect 665 600 673 634
rect 707 600 718 634
rect 665 580 718 600
rect 748 770 804 832
rect 748 736 759 770
rect 793 736 804 770
rect 748 702 804 736
rect 748 668 759 702
rect 793 668 804 702
rect 748 634 804 668
rect 748 600 759 634
rect 793 600 804 634
rect 748 580 804 600
rect 834 770 887 832
rect 834 736 845 770
rect 879 736 887 770
rect 834 702 887 736
rect 834 668 845 702
rect 879 668 887 702
rect 834 634 887 668
rect 834 600 845 634
rect 879 600 887 634
rect 834 580 887 600
<< ndiffc >>
rect 35 389 69 423
rect 121 389 155 423
rect 207 389 241 423
rect 293 389 327 423
rect 379 389 413 423
rect 465 389 499 423
rect 551 389 585 423
rect 673 389 707 423
rect 759 389 793 423
rect 845 389 879 423
rect 35 85 69 119
rect 121 85 155 119
rect 207 85 241 119
rect 293 85 327 119
rect 379 85 413 119
rect 465 85 499 119
rect 551 85 585 119
<< pdiffc >>
rect 673 736 707 770
rect 673 668 707 702
rect 673 600 707 634
rect 759 736 793 770
rect 759 668 793 702
rect 759 600 793 634
rect 845 736 879 770
rect 845 668 879 702
rect 845 600 879 634
<< poly >>
rect 792 946 846 962
rect 792 912 802 946
rect 836 912 846 946
rect 792 896 846 912
rect 718 832 748 858
rect 804 832 834 896
rect 80 758 540 788
rect 80 536 110 758
rect 166 686 454 716
rect 68 520 122 536
rect 68 486 78 520
rect 112 486 122 520
rect 68 470 122 486
rect 80 448 110 470
rect 166 448 196 686
rect 295 628 368 644
rect 295 594 305 628
rect 339 594 368 628
rect 295 578 368 594
rect 240 520 294 536
rect 240 486 250 520
rect 284 486 294 520
rect 240 470 294 486
rect 252 448 282 470
rect 338 448 368 578
rect 424 536 454 686
rect 412 520 466 536
rect 412 486 422 520
rect 456 486 466 520
rect 412 470 466 486
rect 424 448 454 470
rect 510 448 540 758
rect 718 536 748 580
rect 706 520 760 536
rect 706 486 716 520
rect 750 486 760 520
rect 706 470 760 486
rect 718 448 748 470
rect 804 448 834 580
rect 80 144 110 364
rect 166 144 196 364
rect 252 144 282 364
rect 338 144 368 364
rect 424 144 454 364
rect 510 144 540 364
rect 718 338 748 364
rect 804 338 834 364
rect 80 34 110 60
rect 166 34 196 60
rect 252 34 282 60
rect 338 34 368 60
rect 424 34 454 60
rect 510 34 540 60
<< polycont >>
rect 802 912 836 946
rect 78 486 112 520
rect 305 594 339 628
rect 250 486 284 520
rect 422 486 456 520
rect 716 486 750 520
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
rect 799 1071 857 1105
rect 891 1071 920 1105
rect 802 946 836 962
rect 673 912 802 946
rect 673 770 707 912
rect 802 896 836 912
rect 673 702 707 736
rect 305 628 339 680
rect 121 520 155 620
rect 62 486 78 520
rect 112 486 155 520
rect 213 520 247 620
rect 673 634 707 668
rect 305 554 339 594
rect 397 520 431 620
rect 673 589 707 600
rect 632 554 707 589
rect 759 778 793 828
rect 759 706 793 736
rect 759 634 793 668
rect 759 584 793 600
rect 845 770 879 828
rect 879 736 891 752
rect 845 702 891 736
rect 879 668 891 702
rect 845 634 891 668
rect 879 600 891 634
rect 845 554 891 600
rect 213 486 250 520
rect 284 486 300 520
rect 397 486 422 520
rect 456 486 472 520
rect 632 439 666 554
rect 845 520 879 554
rect 700 486 716 520
rect 750 506 879 520
rect 750 486 845 506
rect 35 423 69 439
rect 35 373 69 389
rect 121 423 155 439
rect 121 271 155 389
rect 207 423 241 439
rect 207 339 241 389
rect 293 423 327 439
rect 293 373 327 389
rect 379 423 413 439
rect 379 373 413 389
rect 465 423 499 439
rect 465 373 499 389
rect 551 423 585 439
rect 632 423 707 439
rect 632 405 673 423
rect 551 339 585 389
rect 207 305 585 339
rect 673 271 707 389
rect 121 237 707 271
rect 759 423 793 439
rect 35 169 413 203
rect 35 119 69 169
rect 35 69 69 85
rect 121 119 155 135
rect 121 69 155 85
rect 207 119 241 135
rect 207 69 241 85
rect 293 119 327 135
rect 293 17 327 85
rect 379 119 413 169
rect 379 69 413 85
rect 465 119 499 237
rect 465 69 499 85
rect 551 119 585 135
rect 551 69 585 85
rect 759 17 793 389
rect 845 423 879 472
rect 845 373 879 389
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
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
rect 857 1071 891 1105
rect 759 770 793 778
rect 759 744 793 770
rect 759 702 793 706
rect 759 672 793 702
rect 759 600 793 634
rect 845 472 879 506
rect 35 389 69 423
rect 293 389 327 423
rect 379 389 413 423
rect 465 389 499 423
rect 121 85 155 119
rect 207 85 241 119
rect 551 85 585 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
<< metal1 >>
rect 0 1105 920 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 920 1105
rect 0 1040 920 1071
rect 750 910 802 916
rect 750 778 802 858
rect 750 744 759 778
rect 793 744 802 778
rect 750 706 802 744
rect 750 672 759 706
rect 793 672 802 706
rect 750 634 802 672
rect 750 600 759 634
rect 793 600 802 634
rect 750 588 802 600
rect 115 506 891 512
rect 115 472 845 506
rect 879 472 891 506
rect 115 466 891 472
rect 26 432 78 438
rect 26 374 78 380
rect 115 125 161 466
rect 370 432 422 438
rect 281 423 339 429
rect 281 389 293 423
rect 327 389 339 423
rect 281 383 339 389
rect 284 230 336 383
rect 370 374 422 380
rect 459 423 505 466
rect 459 389 465 423
rect 499 389 505 423
rect 459 377 505 389
rect 284 172 336 178
rect 109 119 167 125
rect 109 85 121 119
rect 155 85 167 119
rect 109 79 167 85
rect 195 119 597 125
rect 195 85 207 119
rect 241 85 551 119
rect 585 85 597 119
rect 195 79 597 85
rect 0 17 920 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -48 920 -17
<< via1 >>
rect 750 858 802 910
rect 26 423 78 432
rect 26 389 35 423
rect 35 389 69 423
rect 69 389 78 423
rect 26 380 78 389
rect 370 423 422 432
rect 370 389 379 423
rect 379 389 413 423
rect 413 389 422 423
rect 370 380 422 389
rect 284 178 336 230
<< metal2 >>
rect 0 912 920 914
rect 0 856 18 912
rect 74 856 110 912
rect 166 856 202 912
rect 258 856 294 912
rect 350 856 386 912
rect 442 856 478 912
rect 534 856 570 912
rect 626 856 662 912
rect 718 910 754 912
rect 718 858 750 910
rect 718 856 754 858
rect 810 856 846 912
rect 902 856 920 912
rect 0 854 920 856
rect 0 776 920 778
rect 0 720 18 776
rect 74 720 110 776
rect 166 720 202 776
rect 258 720 294 776
rect 350 720 386 776
rect 442 720 478 776
rect 534 720 570 776
rect 626 720 662 776
rect 718 720 754 776
rect 810 720 846 776
rect 902 720 920 776
rect 0 718 920 720
rect 20 380 26 432
rect 78 380 370 432
rect 422 380 428 432
rect 0 232 920 234
rect 0 176 18 232
rect 74 176 110 232
rect 166 176 202 232
rect 258 230 294 232
rect 258 178 284 230
rect 258 176 294 178
rect 350 176 386 232
rect 442 176 478 232
rect 534 176 570 232
rect 626 176 662 232
rect 718 176 754 232
rect 810 176 846 232
rect 902 176 920 232
rect 0 174 920 176
<< via2 >>
rect 18 856 74 912
rect 110 856 166 912
rect 202 856 258 912
rect 294 856 350 912
rect 386 856 442 912
rect 478 856 534 912
rect 570 856 626 912
rect 662 856 718 912
rect 754 910 810 912
rect 754 858 802 910
rect 802 858 810 910
rect 754 856 810 858
rect 846 856 902 912
rect 18 720 74 776
rect 110 720 166 776
rect 202 720 258 776
rect 294 720 350 776
rect 386 720 442 776
rect 478 720 534 776
rect 570 720 626 776
rect 662 720 718 776
rect 754 720 810 776
rect 846 720 902 776
rect 18 176 74 232
rect 110 176 166 232
rect 202 176 258 232
rect 294 230 350 232
rect 294 178 336 230
rect 336 178 350 230
rect 294 176 350 178
rect 386 176 442 232
rect 478 176 534 232
rect 570 176 626 232
rect 662 176 718 232
rect 754 176 810 232
rect 846 176 902 232
<< metal3 >>
rect -25 912 945 918
rect -25 856 18 912
rect 74 856 110 912
rect 166 856 202 912
rect 258 856 294 912
rect 350 856 386 912
rect 442 856 478 912
rect 534 856 570 912
rect 626 856 662 912
rect 718 856 754 912
rect 810 856 846 912
rect 902 856 945 912
rect -25 850 945 856
rect -25 776 945 782
rect -25 720 18 776
rect 74 720 110 776
rect 166 720 202 776
rect 258 720 294 776
rect 350 720 386 776
rect 442 720 478 776
rect 534 720 570 776
rect 626 720 662 776
rect 718 720 754 776
rect 810 720 846 776
rect 902 720 945 776
rect -25 714 945 720
rect -25 232 945 238
rect -25 176 18 232
rect 74 176 110 232
rect 166 176 202 232
rect 258 176 294 232
rect 350 176 386 232
rect 442 176 478 232
rect 534 176 570 232
rect 626 176 662 232
rect 718 176 754 232
rect 810 176 846 232
rect 902 176 945 232
rect -25 170 945 176
<< labels >>
rlabel metal1 s 0 -48 920 48 0 VGND
port 10 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 920 1136 0 VPWR
port 11 nsew power bidirectional abutment
rlabel metal3 s -25 850 945 918 0 PC
port 7 nsew power bidirectional abutment
rlabel metal2 s 0 854 920 914 0 PC
port 7 nsew power bidirectional abutment
rlabel metal3 s -25 714 945 782 0 PC_B
port 8 nsew power bidirectional abutment
rlabel metal2 s 0 718 920 778 0 PC_B
port 8 nsew power bidirectional abutment
rlabel metal3 s -25 170 945 238 0 VCC
port 9 nsew power bidirectional abutment
rlabel metal2 s 0 174 920 234 0 VCC
port 9 nsew power bidirectional abutment
rlabel locali s 305 554 339 680 0 A
port 1 nsew signal input
rlabel locali s 213 486 247 620 0 A_N
port 2 nsew signal input
rlabel locali s 397 486 431 620 0 B
port 3 nsew signal input
rlabel locali s 121 486 155 620 0 B_N
port 4 nsew signal input
rlabel locali s 673 589 707 912 0 Y
port 5 nsew signal output
rlabel locali s 857 554 891 752 0 Y_N
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 1088
string LEFclass CORE
string LEFsite sbl16t
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 544 920 1126
string MASKHINTS_NSDM 0 890 920 1050 0 501 600 890 0 -38 920 501
string MASKHINTS_PSDM 0 1050 920 1126 600 554 920 890
string MASKHINTS_STDCELL 0 0 920 1088
<< end >>
