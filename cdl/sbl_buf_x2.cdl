* written by tech/cdl.tcl from cells/sbl_buf_x2/sbl_buf_x2.sch with xschem
.subckt sbl_buf_x2 A A_N Y Y_N PC PC_B VCC VGND VPWR
*.PININFO A:I A_N:I Y:O Y_N:O PC:I PC_B:I VCC:B VGND:B VPWR:B
XL1 VCC A Y VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL2 Y A_N VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL3 VCC A_N Y_N VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XL4 Y_N A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XB1 Y Y_N PC VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.00 nf=1 m=1
XB2 Y_N Y PC VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.00 nf=1 m=1
XB3 Y Y_N VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XB4 Y_N Y VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
