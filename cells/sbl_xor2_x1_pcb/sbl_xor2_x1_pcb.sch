v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the base cell's PC pin is on PC_B and its PC_B pin on PC} -200 240 0 0 0.3 0.3 {}
N -160 -60 -120 -60 {lab=A}
N -160 -20 -120 -20 {lab=A_N}
N -160 20 -120 20 {lab=B}
N -160 60 -120 60 {lab=B_N}
N 120 -20 160 -20 {lab=Y}
N 120 20 160 20 {lab=Y_N}
N -60 -140 -60 -100 {lab=PC_B}
N 0 -140 0 -100 {lab=PC}
N 60 -140 60 -100 {lab=VPWR}
N -60 100 -60 140 {lab=VCC}
N 60 100 60 140 {lab=VGND}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=B_N}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=Y}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=Y_N}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=PC}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=PC_B}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VCC}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=VGND}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=VPWR}
C {sbl_xor2_x1/sbl_xor2_x1.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -160 -60 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -160 -20 0 0 {name=l2 lab=A_N}
C {devices/lab_pin.sym} -160 20 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} -160 60 0 0 {name=l4 lab=B_N}
C {devices/lab_pin.sym} 160 -20 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 160 20 0 1 {name=l6 lab=Y_N}
C {devices/lab_pin.sym} -60 -140 0 1 {name=l7 lab=PC_B}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l8 lab=PC}
C {devices/lab_pin.sym} 60 -140 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} -60 140 0 1 {name=l10 lab=VCC}
C {devices/lab_pin.sym} 60 140 0 1 {name=l11 lab=VGND}
