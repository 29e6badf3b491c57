* a boost pfet with its body on the phase
.subckt odd Y Y_N PC VPWR
X0 PC Y_N Y VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.155 pd=1.31 as=0.28 ps=2.56 w=1 l=0.15
X1 Y_N Y PC PC sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.155 ps=1.31 w=1 l=0.15
.ends odd
