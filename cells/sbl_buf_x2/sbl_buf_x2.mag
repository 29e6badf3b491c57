magic
tech sky130A
magscale 1 2
timestamp 1797779439
<< checkpaint >>
rect -1260 2386 1720 2396
rect -1298 -716 1758 2386
rect -1285 -1090 1745 -716
rect -1260 -1308 1720 -1090
<< nwell >>
rect -38 544 498 1126
<< nmos >>
rect 169 369 199 453
rect 261 369 291 453
rect 80 119 110 203
rect 169 119 199 203
rect 261 119 291 203
rect 350 119 380 203
<< pmoshvt >>
rect 169 580 199 780
rect 261 580 291 780
<< ndiff >>
rect 113 428 169 453
rect 113 394 121 428
rect 155 394 169 428
rect 113 369 169 394
rect 199 428 261 453
rect 199 394 213 428
rect 247 394 261 428
rect 199 369 261 394
rect 291 428 347 453
rect 291 394 305 428
rect 339 394 347 428
rect 291 369 347 394
rect 27 178 80 203
rect 27 144 35 178
rect 69 144 80 178
rect 27 119 80 144
rect 110 178 169 203
rect 110 144 121 178
rect 155 144 169 178
rect 110 119 169 144
rect 199 178 261 203
rect 199 144 213 178
rect 247 144 261 178
rect 199 119 261 144
rect 291 178 350 203
rect 291 144 305 178
rect 339 144 350 178
rect 291 119 350 144
rect 380 178 433 203
rect 380 144 391 178
rect 425 144 433 178
rect 380 119 433 144
<< pdiff >>
rect 113 766 169 780
rect 113 732 121 766
rect 155 732 169 766
rect 113 698 169 732
rect 113 664 121 698
rect 155 664 169 698
rect 113 630 169 664
rect 113 596 121 630
rect 155 596 169 630
rect 113 580 169 596
rect 199 766 261 780
rect 199 732 213 766
rect 247 732 261 766
rect 199 698 261 732
rect 199 664 213 698
rect 247 664 261 698
rect 199 630 261 664
rect 199 596 213 630
rect 247 596 261 630
rect 199 580 261 596
rect 291 766 347 780
rect 291 732 305 766
rect 339 732 347 766
rect 291 698 347 732
rect 291 664 305 698
rect 339 664 347 698
rect 291 630 347 664
rect 291 596 305 630
rect 339 596 347 630
rect 291 580 347 596
<< ndiffc >>
rect 121 394 155 428
rect 213 394 247 428
rect 305 394 339 428
rect 35 144 69 178
rect 121 144 155 178
rect 213 144 247 178
rect 305 144 339 178
rect 391 144 425 178
<< pdiffc >>
rect 121 732 155 766
rect 121 664 155 698
rect 121 596 155 630
rect 213 732 247 766
rect 213 664 247 698
rect 213 596 247 630
rect 305 732 339 766
rect 305 664 339 698
rect 305 596 339 630
<< poly >>
rect 249 946 303 962
rect 249 912 259 946
rect 293 912 303 946
rect 249 896 303 912
rect 169 780 199 806
rect 261 780 291 896
rect 169 543 199 580
rect 157 527 211 543
rect 157 493 167 527
rect 201 493 211 527
rect 157 477 211 493
rect 169 453 199 477
rect 261 453 291 580
rect 169 343 199 369
rect 261 343 291 369
rect 37 305 110 321
rect 37 271 47 305
rect 81 301 110 305
rect 350 305 423 321
rect 81 271 291 301
rect 37 255 110 271
rect 80 203 110 255
rect 169 203 199 229
rect 261 203 291 271
rect 350 271 379 305
rect 413 271 423 305
rect 350 255 423 271
rect 350 203 380 255
rect 80 93 110 119
rect 169 51 199 119
rect 261 93 291 119
rect 350 51 380 119
rect 169 21 380 51
<< polycont >>
rect 259 912 293 946
rect 167 493 201 527
rect 47 271 81 305
rect 379 271 413 305
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 460 1105
rect 259 946 293 962
rect 121 912 259 946
rect 121 766 155 912
rect 259 896 293 912
rect 121 698 155 732
rect 121 630 155 664
rect 98 596 121 610
rect 98 576 155 596
rect 213 824 247 850
rect 213 766 247 790
rect 213 706 247 732
rect 213 630 247 664
rect 213 580 247 596
rect 305 766 339 786
rect 305 698 339 732
rect 305 630 339 664
rect 29 321 63 520
rect 98 444 132 576
rect 167 527 201 543
rect 305 527 339 596
rect 201 493 339 527
rect 167 477 201 493
rect 98 428 155 444
rect 98 410 121 428
rect 29 305 81 321
rect 29 271 47 305
rect 29 255 81 271
rect 19 178 85 181
rect 19 144 35 178
rect 69 144 85 178
rect 19 141 85 144
rect 121 178 155 394
rect 121 128 155 144
rect 213 428 247 444
rect 213 178 247 394
rect 213 17 247 144
rect 305 428 339 493
rect 305 178 339 394
rect 397 321 431 520
rect 379 305 431 321
rect 413 271 431 305
rect 379 255 431 271
rect 305 128 339 144
rect 375 178 441 181
rect 375 144 391 178
rect 425 144 441 178
rect 375 141 441 144
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 213 790 247 824
rect 213 698 247 706
rect 213 672 247 698
rect 35 144 69 178
rect 391 144 425 178
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 1105 460 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 460 1105
rect 0 1040 460 1071
rect 204 910 256 916
rect 204 824 256 858
rect 204 790 213 824
rect 247 790 256 824
rect 204 706 256 790
rect 204 672 213 706
rect 247 672 256 706
rect 204 660 256 672
rect 26 230 78 236
rect 26 144 35 178
rect 69 144 78 178
rect 26 132 78 144
rect 382 230 434 236
rect 382 144 391 178
rect 425 144 434 178
rect 382 132 434 144
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< via1 >>
rect 204 858 256 910
rect 26 178 78 230
rect 382 178 434 230
<< metal2 >>
rect 0 912 460 914
rect 0 856 18 912
rect 74 856 110 912
rect 166 856 202 912
rect 258 856 294 912
rect 350 856 386 912
rect 442 856 460 912
rect 0 854 460 856
rect 0 776 460 778
rect 0 720 18 776
rect 74 720 110 776
rect 166 720 202 776
rect 258 720 294 776
rect 350 720 386 776
rect 442 720 460 776
rect 0 718 460 720
rect 0 232 460 234
rect 0 176 18 232
rect 74 230 110 232
rect 78 178 110 230
rect 74 176 110 178
rect 166 176 202 232
rect 258 176 294 232
rect 350 230 386 232
rect 350 178 382 230
rect 350 176 386 178
rect 442 176 460 232
rect 0 174 460 176
<< via2 >>
rect 18 856 74 912
rect 110 856 166 912
rect 202 910 258 912
rect 202 858 204 910
rect 204 858 256 910
rect 256 858 258 910
rect 202 856 258 858
rect 294 856 350 912
rect 386 856 442 912
rect 18 720 74 776
rect 110 720 166 776
rect 202 720 258 776
rect 294 720 350 776
rect 386 720 442 776
rect 18 230 74 232
rect 18 178 26 230
rect 26 178 74 230
rect 18 176 74 178
rect 110 176 166 232
rect 202 176 258 232
rect 294 176 350 232
rect 386 230 442 232
rect 386 178 434 230
rect 434 178 442 230
rect 386 176 442 178
<< metal3 >>
rect -25 912 485 918
rect -25 856 18 912
rect 74 856 110 912
rect 166 856 202 912
rect 258 856 294 912
rect 350 856 386 912
rect 442 856 485 912
rect -25 850 485 856
rect -25 776 485 782
rect -25 720 18 776
rect 74 720 110 776
rect 166 720 202 776
rect 258 720 294 776
rect 350 720 386 776
rect 442 720 485 776
rect -25 714 485 720
rect -25 232 485 238
rect -25 176 18 232
rect 74 176 110 232
rect 166 176 202 232
rect 258 176 294 232
rect 350 176 386 232
rect 442 176 485 232
rect -25 170 485 176
<< labels >>
rlabel metal1 s 0 -48 460 48 0 VGND
port 8 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 460 1136 0 VPWR
port 9 nsew power bidirectional abutment
rlabel metal3 s -25 850 485 918 0 PC
port 5 nsew power bidirectional abutment
rlabel metal2 s 0 854 460 914 0 PC
port 5 nsew power bidirectional abutment
rlabel metal3 s -25 714 485 782 0 PC_B
port 6 nsew power bidirectional abutment
rlabel metal2 s 0 718 460 778 0 PC_B
port 6 nsew power bidirectional abutment
rlabel metal3 s -25 170 485 238 0 VCC
port 7 nsew power bidirectional abutment
rlabel metal2 s 0 174 460 234 0 VCC
port 7 nsew power bidirectional abutment
rlabel locali s 29 255 63 520 0 A
port 1 nsew signal input
rlabel locali s 397 255 431 520 0 A_N
port 2 nsew signal input
rlabel locali s 121 200 155 370 0 Y
port 3 nsew signal output
rlabel locali s 305 200 339 370 0 Y_N
port 4 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 1088
string LEFclass CORE
string LEFsite sbl16t
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 544 460 1126
string MASKHINTS_NSDM 0 890 460 1050 0 -38 460 501
string MASKHINTS_PSDM 0 1050 460 1126 0 554 460 890
string MASKHINTS_STDCELL 0 0 460 1088
<< end >>
