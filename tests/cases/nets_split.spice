* the PC net in two pieces, row 1 on a second node labelled PC

.subckt cell A Y PC PC_B VCC VGND VPWR w_n38_544# VSUBS
X0 Y A VCC VSUBS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
X1 Y A PC w_n38_544# sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.15 ps=1.31 w=1 l=0.15
.ends

.subckt top PC PC_B VCC VGND VPWR in out PC_uq0
Xu1 in u1/Y PC PC_B VCC VGND VPWR VPWR VGND cell
Xu2 u1/Y u2/Y PC PC_B VCC VGND VPWR VPWR VGND
+ cell
Xu3 u2/Y u3/Y PC_uq0 PC_B VCC VGND VPWR VPWR VGND cell
Xu4 u3/Y out PC_uq0 PC_B VCC VGND VPWR VPWR VGND cell
.ends
