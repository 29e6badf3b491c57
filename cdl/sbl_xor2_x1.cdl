* written by tech/cdl.tcl from cells/sbl_xor2_x1/sbl_xor2_x1.sch with xschem
.subckt sbl_xor2_x1 A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I PC_B:I VCC:B VGND:B VPWR:B
XL1 VCC A nu1 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL2 nu1 B_N Y VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL3 nu1 B Y_N VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL4 VCC A_N nu2 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL5 nu2 B Y VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL6 nu2 B_N Y_N VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL7 Y_N B_N nd1 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL8 Y B nd1 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL9 nd1 A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL10 Y_N B nd2 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL11 Y B_N nd2 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL12 nd2 A_N VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XB1 Y Y_N PC VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.26 nf=1 m=1
XB2 Y_N Y PC VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.26 nf=1 m=1
XB3 Y Y_N VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XB4 Y_N Y VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
