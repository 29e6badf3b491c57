v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic stage} 180 -720 0 0 0.4 0.4 {}
T {boost stage} 1380 -720 0 0 0.4 0.4 {}
T {PC_B passes through the cell and reaches no device} -120 -40 0 0 0.3 0.3 {}
T {Y pull-up} 200 -660 0 0 0.3 0.3 {}
T {Y_N pull-down} 440 -660 0 0 0.3 0.3 {}
T {Y_N pull-up} 680 -660 0 0 0.3 0.3 {}
T {Y pull-down} 1080 -660 0 0 0.3 0.3 {}
N 180 -560 220 -560 {lab=A}
N 260 -560 280 -560 {lab=VGND}
N 180 -460 220 -460 {lab=B}
N 260 -460 280 -460 {lab=VGND}
N 260 -620 260 -590 {lab=VCC}
N 260 -530 260 -510 {lab=y_up}
N 260 -510 260 -490 {lab=y_up}
N 260 -430 260 -400 {lab=Y}
N 420 -560 460 -560 {lab=B}
N 500 -560 520 -560 {lab=VGND}
N 420 -460 460 -460 {lab=A}
N 500 -460 520 -460 {lab=VGND}
N 500 -620 500 -590 {lab=Y_N}
N 500 -530 500 -510 {lab=y_n_down}
N 500 -510 500 -490 {lab=y_n_down}
N 500 -430 500 -400 {lab=VGND}
N 660 -510 700 -510 {lab=A_N}
N 740 -510 760 -510 {lab=VGND}
N 740 -540 740 -570 {lab=VCC}
N 740 -480 740 -450 {lab=Y_N}
N 820 -510 860 -510 {lab=B_N}
N 900 -510 920 -510 {lab=VGND}
N 900 -540 900 -570 {lab=VCC}
N 900 -480 900 -450 {lab=Y_N}
N 740 -570 900 -570 {lab=VCC}
N 740 -450 900 -450 {lab=Y_N}
N 740 -600 740 -570 {lab=VCC}
N 740 -450 740 -420 {lab=Y_N}
N 1060 -510 1100 -510 {lab=A_N}
N 1140 -510 1160 -510 {lab=VGND}
N 1140 -540 1140 -570 {lab=Y}
N 1140 -480 1140 -450 {lab=VGND}
N 1220 -510 1260 -510 {lab=B_N}
N 1300 -510 1320 -510 {lab=VGND}
N 1300 -540 1300 -570 {lab=Y}
N 1300 -480 1300 -450 {lab=VGND}
N 1140 -570 1300 -570 {lab=Y}
N 1140 -450 1300 -450 {lab=VGND}
N 1140 -600 1140 -570 {lab=Y}
N 1140 -450 1140 -420 {lab=VGND}
N 1480 -620 1480 -590 {lab=PC}
N 1480 -530 1480 -500 {lab=Y}
N 1480 -500 1480 -470 {lab=Y}
N 1480 -500 1560 -500 {lab=Y}
N 1480 -410 1480 -380 {lab=VGND}
N 1480 -560 1500 -560 {lab=VPWR}
N 1480 -440 1500 -440 {lab=VGND}
N 1400 -560 1440 -560 {lab=Y_N}
N 1400 -440 1440 -440 {lab=Y_N}
N 1400 -560 1400 -500 {lab=Y_N}
N 1400 -500 1400 -440 {lab=Y_N}
N 1380 -500 1400 -500 {lab=Y_N}
N 1760 -620 1760 -590 {lab=PC}
N 1760 -530 1760 -500 {lab=Y_N}
N 1760 -500 1760 -470 {lab=Y_N}
N 1760 -500 1840 -500 {lab=Y_N}
N 1760 -410 1760 -380 {lab=VGND}
N 1760 -560 1780 -560 {lab=VPWR}
N 1760 -440 1780 -440 {lab=VGND}
N 1680 -560 1720 -560 {lab=Y}
N 1680 -440 1720 -440 {lab=Y}
N 1680 -560 1680 -500 {lab=Y}
N 1680 -500 1680 -440 {lab=Y}
N 1660 -500 1680 -500 {lab=Y}
N -100 -540 -60 -540 {lab=A}
N -100 -510 -60 -510 {lab=A_N}
N -100 -480 -60 -480 {lab=B}
N -100 -450 -60 -450 {lab=B_N}
N -60 -420 -20 -420 {lab=Y}
N -60 -390 -20 -390 {lab=Y_N}
N -100 -360 -60 -360 {lab=PC}
N -100 -330 -60 -330 {lab=PC_B}
N -60 -300 -20 -300 {lab=VCC}
N -60 -270 -20 -270 {lab=VGND}
N -60 -240 -20 -240 {lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 240 -560 0 0 {name=L1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -460 0 0 {name=L2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -560 0 0 {name=L3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -460 0 0 {name=L4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 -510 0 0 {name=L5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 -510 0 0 {name=L6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -510 0 0 {name=L7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -510 0 0 {name=L8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 -560 0 0 {name=B1
L=0.15
W=1.00
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -440 0 0 {name=B3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1740 -560 0 0 {name=B2
L=0.15
W=1.00
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -440 0 0 {name=B4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 280 -560 0 1 {name=l2 lab=VGND}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l4 lab=VGND}
C {devices/lab_pin.sym} 260 -620 0 1 {name=l5 lab=VCC}
C {devices/lab_pin.sym} 260 -510 0 1 {name=l6 lab=y_up}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l8 lab=B}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l9 lab=VGND}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 500 -620 0 1 {name=l12 lab=Y_N}
C {devices/lab_pin.sym} 500 -510 0 1 {name=l13 lab=y_n_down}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l14 lab=VGND}
C {devices/lab_pin.sym} 660 -510 0 0 {name=l15 lab=A_N}
C {devices/lab_pin.sym} 760 -510 0 1 {name=l16 lab=VGND}
C {devices/lab_pin.sym} 820 -510 0 0 {name=l17 lab=B_N}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l18 lab=VGND}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l19 lab=VCC}
C {devices/lab_pin.sym} 740 -420 0 1 {name=l20 lab=Y_N}
C {devices/lab_pin.sym} 1060 -510 0 0 {name=l21 lab=A_N}
C {devices/lab_pin.sym} 1160 -510 0 1 {name=l22 lab=VGND}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l23 lab=B_N}
C {devices/lab_pin.sym} 1320 -510 0 1 {name=l24 lab=VGND}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l25 lab=Y}
C {devices/lab_pin.sym} 1140 -420 0 1 {name=l26 lab=VGND}
C {devices/lab_pin.sym} 1480 -620 0 1 {name=l27 lab=PC}
C {devices/lab_pin.sym} 1560 -500 0 1 {name=l28 lab=Y}
C {devices/lab_pin.sym} 1480 -380 0 1 {name=l29 lab=VGND}
C {devices/lab_pin.sym} 1500 -560 0 1 {name=l30 lab=VPWR}
C {devices/lab_pin.sym} 1500 -440 0 1 {name=l31 lab=VGND}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l32 lab=Y_N}
C {devices/lab_pin.sym} 1760 -620 0 1 {name=l33 lab=PC}
C {devices/lab_pin.sym} 1840 -500 0 1 {name=l34 lab=Y_N}
C {devices/lab_pin.sym} 1760 -380 0 1 {name=l35 lab=VGND}
C {devices/lab_pin.sym} 1780 -560 0 1 {name=l36 lab=VPWR}
C {devices/lab_pin.sym} 1780 -440 0 1 {name=l37 lab=VGND}
C {devices/lab_pin.sym} 1660 -500 0 0 {name=l38 lab=Y}
C {devices/ipin.sym} -100 -540 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -60 -540 0 1 {name=l39 lab=A}
C {devices/ipin.sym} -100 -510 0 0 {name=p2 lab=A_N}
C {devices/lab_pin.sym} -60 -510 0 1 {name=l40 lab=A_N}
C {devices/ipin.sym} -100 -480 0 0 {name=p3 lab=B}
C {devices/lab_pin.sym} -60 -480 0 1 {name=l41 lab=B}
C {devices/ipin.sym} -100 -450 0 0 {name=p4 lab=B_N}
C {devices/lab_pin.sym} -60 -450 0 1 {name=l42 lab=B_N}
C {devices/opin.sym} -20 -420 0 0 {name=p5 lab=Y}
C {devices/lab_pin.sym} -60 -420 0 0 {name=l43 lab=Y}
C {devices/opin.sym} -20 -390 0 0 {name=p6 lab=Y_N}
C {devices/lab_pin.sym} -60 -390 0 0 {name=l44 lab=Y_N}
C {devices/ipin.sym} -100 -360 0 0 {name=p7 lab=PC}
C {devices/lab_pin.sym} -60 -360 0 1 {name=l45 lab=PC}
C {devices/ipin.sym} -100 -330 0 0 {name=p8 lab=PC_B}
C {devices/lab_pin.sym} -60 -330 0 1 {name=l46 lab=PC_B}
C {devices/iopin.sym} -20 -300 0 0 {name=p9 lab=VCC}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l47 lab=VCC}
C {devices/iopin.sym} -20 -270 0 0 {name=p10 lab=VGND}
C {devices/lab_pin.sym} -60 -270 0 0 {name=l48 lab=VGND}
C {devices/iopin.sym} -20 -240 0 0 {name=p11 lab=VPWR}
C {devices/lab_pin.sym} -60 -240 0 0 {name=l49 lab=VPWR}
