v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic stage} 180 -500 0 0 0.4 0.4 {}
T {boost stage} 780 -500 0 0 0.4 0.4 {}
T {PC_B passes through the cell and reaches no device} -120 -100 0 0 0.3 0.3 {}
N 260 -440 260 -410 {lab=VCC}
N 260 -350 260 -320 {lab=Y}
N 260 -320 260 -290 {lab=Y}
N 260 -320 340 -320 {lab=Y}
N 260 -230 260 -200 {lab=VGND}
N 260 -380 280 -380 {lab=VGND}
N 260 -260 280 -260 {lab=VGND}
N 180 -380 220 -380 {lab=A}
N 180 -260 220 -260 {lab=A_N}
N 540 -440 540 -410 {lab=VCC}
N 540 -350 540 -320 {lab=Y_N}
N 540 -320 540 -290 {lab=Y_N}
N 540 -320 620 -320 {lab=Y_N}
N 540 -230 540 -200 {lab=VGND}
N 540 -380 560 -380 {lab=VGND}
N 540 -260 560 -260 {lab=VGND}
N 460 -380 500 -380 {lab=A_N}
N 460 -260 500 -260 {lab=A}
N 880 -440 880 -410 {lab=PC}
N 880 -350 880 -320 {lab=Y}
N 880 -320 880 -290 {lab=Y}
N 880 -320 960 -320 {lab=Y}
N 880 -230 880 -200 {lab=VGND}
N 880 -380 900 -380 {lab=VPWR}
N 880 -260 900 -260 {lab=VGND}
N 800 -380 840 -380 {lab=Y_N}
N 800 -260 840 -260 {lab=Y_N}
N 800 -380 800 -320 {lab=Y_N}
N 800 -320 800 -260 {lab=Y_N}
N 780 -320 800 -320 {lab=Y_N}
N 1160 -440 1160 -410 {lab=PC}
N 1160 -350 1160 -320 {lab=Y_N}
N 1160 -320 1160 -290 {lab=Y_N}
N 1160 -320 1240 -320 {lab=Y_N}
N 1160 -230 1160 -200 {lab=VGND}
N 1160 -380 1180 -380 {lab=VPWR}
N 1160 -260 1180 -260 {lab=VGND}
N 1080 -380 1120 -380 {lab=Y}
N 1080 -260 1120 -260 {lab=Y}
N 1080 -380 1080 -320 {lab=Y}
N 1080 -320 1080 -260 {lab=Y}
N 1060 -320 1080 -320 {lab=Y}
N -100 -420 -60 -420 {lab=A}
N -100 -390 -60 -390 {lab=A_N}
N -60 -360 -20 -360 {lab=Y}
N -60 -330 -20 -330 {lab=Y_N}
N -100 -300 -60 -300 {lab=PC}
N -100 -270 -60 -270 {lab=PC_B}
N -60 -240 -20 -240 {lab=VCC}
N -60 -210 -20 -210 {lab=VGND}
N -60 -180 -20 -180 {lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 240 -380 0 0 {name=L1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -260 0 0 {name=L2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 -380 0 0 {name=L3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 -260 0 0 {name=L4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 -380 0 0 {name=B1
L=0.15
W=1.00
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 -380 0 0 {name=B2
L=0.15
W=1.00
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 -260 0 0 {name=B3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -260 0 0 {name=B4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l1 lab=VCC}
C {devices/lab_pin.sym} 340 -320 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 280 -380 0 1 {name=l4 lab=VGND}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l5 lab=VGND}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l7 lab=A_N}
C {devices/lab_pin.sym} 540 -440 0 1 {name=l8 lab=VCC}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l9 lab=Y_N}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l10 lab=VGND}
C {devices/lab_pin.sym} 560 -380 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 560 -260 0 1 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l13 lab=A_N}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 880 -440 0 1 {name=l15 lab=PC}
C {devices/lab_pin.sym} 960 -320 0 1 {name=l16 lab=Y}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l17 lab=VGND}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l18 lab=VPWR}
C {devices/lab_pin.sym} 900 -260 0 1 {name=l19 lab=VGND}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l20 lab=Y_N}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l21 lab=PC}
C {devices/lab_pin.sym} 1240 -320 0 1 {name=l22 lab=Y_N}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 1180 -380 0 1 {name=l24 lab=VPWR}
C {devices/lab_pin.sym} 1180 -260 0 1 {name=l25 lab=VGND}
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l26 lab=Y}
C {devices/ipin.sym} -100 -420 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -60 -420 0 1 {name=l27 lab=A}
C {devices/ipin.sym} -100 -390 0 0 {name=p2 lab=A_N}
C {devices/lab_pin.sym} -60 -390 0 1 {name=l28 lab=A_N}
C {devices/opin.sym} -20 -360 0 0 {name=p3 lab=Y}
C {devices/lab_pin.sym} -60 -360 0 0 {name=l29 lab=Y}
C {devices/opin.sym} -20 -330 0 0 {name=p4 lab=Y_N}
C {devices/lab_pin.sym} -60 -330 0 0 {name=l30 lab=Y_N}
C {devices/ipin.sym} -100 -300 0 0 {name=p5 lab=PC}
C {devices/lab_pin.sym} -60 -300 0 1 {name=l31 lab=PC}
C {devices/ipin.sym} -100 -270 0 0 {name=p6 lab=PC_B}
C {devices/lab_pin.sym} -60 -270 0 1 {name=l32 lab=PC_B}
C {devices/iopin.sym} -20 -240 0 0 {name=p7 lab=VCC}
C {devices/lab_pin.sym} -60 -240 0 0 {name=l33 lab=VCC}
C {devices/iopin.sym} -20 -210 0 0 {name=p8 lab=VGND}
C {devices/lab_pin.sym} -60 -210 0 0 {name=l34 lab=VGND}
C {devices/iopin.sym} -20 -180 0 0 {name=p9 lab=VPWR}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l35 lab=VPWR}
