.subckt sbl_buf_x2 A A_N Y Y_N PC PC_B VCC VGND VPWR
XL1 VCC A Y VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
