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
W=0.4
