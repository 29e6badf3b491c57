v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {well and substrate ties are drawn in the layout only} -400 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=PC}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=PC_B}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VPWR}
