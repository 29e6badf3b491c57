* written by tech/cdl.tcl from cells/sbl_and2_x1/sbl_and2_x1.sch with xschem
.subckt sbl_and2_x1 A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I PC_B:I VCC:B VGND:B VPWR:B
XL1 VCC A y_up VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL2 y_up B Y VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL3 Y_N B y_n_down VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL4 y_n_down A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL5 VCC A_N Y_N VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL6 VCC B_N Y_N VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL7 Y A_N VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL8 Y B_N VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XB1 Y Y_N PC VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.00 nf=1 m=1
XB3 Y Y_N VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XB2 Y_N Y PC VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.00 nf=1 m=1
XB4 Y_N Y VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
