v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic stage} 180 -760 0 0 0.4 0.4 {}
T {the A and A_N devices are shared by the paths of both rails (nu1, nu2, nd1, nd2)} 180 -720 0 0 0.3 0.3 {}
T {boost stage} 1940 -760 0 0 0.4 0.4 {}
T {PC_B passes through the cell and reaches no device} -120 -260 0 0 0.3 0.3 {}
N 260 -660 260 -630 {lab=VCC}
N 260 -570 260 -540 {lab=nu1}
N 180 -600 220 -600 {lab=A}
N 260 -600 280 -600 {lab=VGND}
N 540 -660 540 -630 {lab=nu1}
N 540 -570 540 -540 {lab=Y}
N 460 -600 500 -600 {lab=B_N}
N 540 -600 560 -600 {lab=VGND}
N 820 -660 820 -630 {lab=nu1}
N 820 -570 820 -540 {lab=Y_N}
N 740 -600 780 -600 {lab=B}
N 820 -600 840 -600 {lab=VGND}
N 1100 -660 1100 -630 {lab=VCC}
N 1100 -570 1100 -540 {lab=nu2}
N 1020 -600 1060 -600 {lab=A_N}
N 1100 -600 1120 -600 {lab=VGND}
N 1380 -660 1380 -630 {lab=nu2}
N 1380 -570 1380 -540 {lab=Y}
N 1300 -600 1340 -600 {lab=B}
N 1380 -600 1400 -600 {lab=VGND}
N 1660 -660 1660 -630 {lab=nu2}
N 1660 -570 1660 -540 {lab=Y_N}
N 1580 -600 1620 -600 {lab=B_N}
N 1660 -600 1680 -600 {lab=VGND}
N 260 -460 260 -430 {lab=Y_N}
N 260 -370 260 -340 {lab=nd1}
N 180 -400 220 -400 {lab=B_N}
N 260 -400 280 -400 {lab=VGND}
N 540 -460 540 -430 {lab=Y}
N 540 -370 540 -340 {lab=nd1}
N 460 -400 500 -400 {lab=B}
N 540 -400 560 -400 {lab=VGND}
N 820 -460 820 -430 {lab=nd1}
N 820 -370 820 -340 {lab=VGND}
N 740 -400 780 -400 {lab=A}
N 820 -400 840 -400 {lab=VGND}
N 1100 -460 1100 -430 {lab=Y_N}
N 1100 -370 1100 -340 {lab=nd2}
N 1020 -400 1060 -400 {lab=B}
N 1100 -400 1120 -400 {lab=VGND}
N 1380 -460 1380 -430 {lab=Y}
N 1380 -370 1380 -340 {lab=nd2}
N 1300 -400 1340 -400 {lab=B_N}
N 1380 -400 1400 -400 {lab=VGND}
N 1660 -460 1660 -430 {lab=nd2}
N 1660 -370 1660 -340 {lab=VGND}
N 1580 -400 1620 -400 {lab=A_N}
N 1660 -400 1680 -400 {lab=VGND}
N 2020 -660 2020 -630 {lab=PC}
N 2020 -570 2020 -540 {lab=Y}
N 1940 -600 1980 -600 {lab=Y_N}
N 2020 -600 2040 -600 {lab=VPWR}
N 2300 -660 2300 -630 {lab=PC}
N 2300 -570 2300 -540 {lab=Y_N}
N 2220 -600 2260 -600 {lab=Y}
N 2300 -600 2320 -600 {lab=VPWR}
N 2020 -460 2020 -430 {lab=Y}
N 2020 -370 2020 -340 {lab=VGND}
N 1940 -400 1980 -400 {lab=Y_N}
N 2020 -400 2040 -400 {lab=VGND}
N 2300 -460 2300 -430 {lab=Y_N}
N 2300 -370 2300 -340 {lab=VGND}
N 2220 -400 2260 -400 {lab=Y}
N 2300 -400 2320 -400 {lab=VGND}
N -100 -640 -60 -640 {lab=A}
N -100 -610 -60 -610 {lab=A_N}
N -100 -580 -60 -580 {lab=B}
N -100 -550 -60 -550 {lab=B_N}
N -60 -520 -20 -520 {lab=Y}
N -60 -490 -20 -490 {lab=Y_N}
N -100 -460 -60 -460 {lab=PC}
N -100 -430 -60 -430 {lab=PC_B}
N -60 -400 -20 -400 {lab=VCC}
N -60 -370 -20 -370 {lab=VGND}
N -60 -340 -20 -340 {lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 240 -600 0 0 {name=L1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 -600 0 0 {name=L2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=L3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -600 0 0 {name=L4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -600 0 0 {name=L5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -600 0 0 {name=L6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -400 0 0 {name=L7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 -400 0 0 {name=L8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=L9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -400 0 0 {name=L10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -400 0 0 {name=L11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=L12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -600 0 0 {name=B1
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 -600 0 0 {name=B2
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=B3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -400 0 0 {name=B4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -660 0 1 {name=l1 lab=VCC}
C {devices/lab_pin.sym} 260 -540 0 1 {name=l2 lab=nu1}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l4 lab=A}
C {devices/lab_pin.sym} 540 -660 0 1 {name=l5 lab=nu1}
C {devices/lab_pin.sym} 540 -540 0 1 {name=l6 lab=Y}
C {devices/lab_pin.sym} 560 -600 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l8 lab=B_N}
C {devices/lab_pin.sym} 820 -660 0 1 {name=l9 lab=nu1}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l10 lab=Y_N}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l12 lab=B}
C {devices/lab_pin.sym} 1100 -660 0 1 {name=l13 lab=VCC}
C {devices/lab_pin.sym} 1100 -540 0 1 {name=l14 lab=nu2}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l16 lab=A_N}
C {devices/lab_pin.sym} 1380 -660 0 1 {name=l17 lab=nu2}
C {devices/lab_pin.sym} 1380 -540 0 1 {name=l18 lab=Y}
C {devices/lab_pin.sym} 1400 -600 0 1 {name=l19 lab=VGND}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l20 lab=B}
C {devices/lab_pin.sym} 1660 -660 0 1 {name=l21 lab=nu2}
C {devices/lab_pin.sym} 1660 -540 0 1 {name=l22 lab=Y_N}
C {devices/lab_pin.sym} 1680 -600 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l24 lab=B_N}
C {devices/lab_pin.sym} 260 -460 0 1 {name=l25 lab=Y_N}
C {devices/lab_pin.sym} 260 -340 0 1 {name=l26 lab=nd1}
C {devices/lab_pin.sym} 280 -400 0 1 {name=l27 lab=VGND}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l28 lab=B_N}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l29 lab=Y}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l30 lab=nd1}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l31 lab=VGND}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l32 lab=B}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l33 lab=nd1}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l34 lab=VGND}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l35 lab=VGND}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l36 lab=A}
C {devices/lab_pin.sym} 1100 -460 0 1 {name=l37 lab=Y_N}
C {devices/lab_pin.sym} 1100 -340 0 1 {name=l38 lab=nd2}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l39 lab=VGND}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l40 lab=B}
C {devices/lab_pin.sym} 1380 -460 0 1 {name=l41 lab=Y}
C {devices/lab_pin.sym} 1380 -340 0 1 {name=l42 lab=nd2}
C {devices/lab_pin.sym} 1400 -400 0 1 {name=l43 lab=VGND}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l44 lab=B_N}
C {devices/lab_pin.sym} 1660 -460 0 1 {name=l45 lab=nd2}
C {devices/lab_pin.sym} 1660 -340 0 1 {name=l46 lab=VGND}
C {devices/lab_pin.sym} 1680 -400 0 1 {name=l47 lab=VGND}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l48 lab=A_N}
C {devices/lab_pin.sym} 2020 -660 0 1 {name=l49 lab=PC}
C {devices/lab_pin.sym} 2020 -540 0 1 {name=l50 lab=Y}
C {devices/lab_pin.sym} 2040 -600 0 1 {name=l51 lab=VPWR}
C {devices/lab_pin.sym} 1940 -600 0 0 {name=l52 lab=Y_N}
C {devices/lab_pin.sym} 2300 -660 0 1 {name=l53 lab=PC}
C {devices/lab_pin.sym} 2300 -540 0 1 {name=l54 lab=Y_N}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l55 lab=VPWR}
C {devices/lab_pin.sym} 2220 -600 0 0 {name=l56 lab=Y}
C {devices/lab_pin.sym} 2020 -460 0 1 {name=l57 lab=Y}
C {devices/lab_pin.sym} 2020 -340 0 1 {name=l58 lab=VGND}
C {devices/lab_pin.sym} 2040 -400 0 1 {name=l59 lab=VGND}
C {devices/lab_pin.sym} 1940 -400 0 0 {name=l60 lab=Y_N}
C {devices/lab_pin.sym} 2300 -460 0 1 {name=l61 lab=Y_N}
C {devices/lab_pin.sym} 2300 -340 0 1 {name=l62 lab=VGND}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l63 lab=VGND}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l64 lab=Y}
C {devices/ipin.sym} -100 -640 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -60 -640 0 1 {name=l65 lab=A}
C {devices/ipin.sym} -100 -610 0 0 {name=p2 lab=A_N}
C {devices/lab_pin.sym} -60 -610 0 1 {name=l66 lab=A_N}
C {devices/ipin.sym} -100 -580 0 0 {name=p3 lab=B}
C {devices/lab_pin.sym} -60 -580 0 1 {name=l67 lab=B}
C {devices/ipin.sym} -100 -550 0 0 {name=p4 lab=B_N}
C {devices/lab_pin.sym} -60 -550 0 1 {name=l68 lab=B_N}
C {devices/opin.sym} -20 -520 0 0 {name=p5 lab=Y}
C {devices/lab_pin.sym} -60 -520 0 0 {name=l69 lab=Y}
C {devices/opin.sym} -20 -490 0 0 {name=p6 lab=Y_N}
C {devices/lab_pin.sym} -60 -490 0 0 {name=l70 lab=Y_N}
C {devices/ipin.sym} -100 -460 0 0 {name=p7 lab=PC}
C {devices/lab_pin.sym} -60 -460 0 1 {name=l71 lab=PC}
C {devices/ipin.sym} -100 -430 0 0 {name=p8 lab=PC_B}
C {devices/lab_pin.sym} -60 -430 0 1 {name=l72 lab=PC_B}
C {devices/iopin.sym} -20 -400 0 0 {name=p9 lab=VCC}
C {devices/lab_pin.sym} -60 -400 0 0 {name=l73 lab=VCC}
C {devices/iopin.sym} -20 -370 0 0 {name=p10 lab=VGND}
C {devices/lab_pin.sym} -60 -370 0 0 {name=l74 lab=VGND}
C {devices/iopin.sym} -20 -340 0 0 {name=p11 lab=VPWR}
C {devices/lab_pin.sym} -60 -340 0 0 {name=l75 lab=VPWR}
