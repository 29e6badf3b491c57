v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 50 {lab=Y}
N 20 50 20 70 {lab=Y}
N 20 50 60 50 {lab=Y}
N -20 0 -20 50 {lab=A}
N -20 50 -20 100 {lab=A}
N -60 50 -20 50 {lab=A}
N 20 -60 20 -30 {lab=VPWR}
N 20 0 40 0 {lab=VPWR}
N 20 130 20 160 {lab=VGND}
N 20 100 40 100 {lab=VGND}
N -260 -40 -220 -40 {lab=A}
N -300 -10 -260 -10 {lab=Y}
N -300 20 -260 20 {lab=VGND}
N -300 50 -260 50 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 50 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -60 50 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 lab=VPWR}
C {devices/lab_pin.sym} 20 160 0 1 {name=l5 lab=VGND}
C {devices/lab_pin.sym} 40 100 0 1 {name=l6 lab=VGND}
C {devices/ipin.sym} -260 -40 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -220 -40 0 1 {name=l7 lab=A}
C {devices/opin.sym} -260 -10 0 0 {name=p2 lab=Y}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l8 lab=Y}
C {devices/iopin.sym} -260 20 0 0 {name=p3 lab=VGND}
C {devices/lab_pin.sym} -300 20 0 0 {name=l9 lab=VGND}
C {devices/iopin.sym} -260 50 0 0 {name=p4 lab=VPWR}
C {devices/lab_pin.sym} -300 50 0 0 {name=l10 lab=VPWR}
