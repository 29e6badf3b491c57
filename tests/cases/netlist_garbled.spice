* a netlist cut short inside the top cell

.subckt cell A Y PC PC_B VCC VGND VPWR w_n38_544# VSUBS
X0 Y A VCC VSUBS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
.ends

.subckt top PC PC_B VCC VGND VPWR in out
Xu1 in u1/Y PC PC_B VCC VGND VPWR VPWR VGND cell
Xu2 u1/Y u2/Y PC PC_B VCC
