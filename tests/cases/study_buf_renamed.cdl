.subckt sbl_buf_x2 A A_N Y Y_N PC PC_B VCC VGND VPWR
XM1 VCC A Y VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XB1 Y Y_N PC VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XB3 Y Y_N VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
