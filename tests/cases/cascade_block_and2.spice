* a routed block of a buffer and an and2 pair with the capacitance of its wiring
.subckt sbl_buf_x2 A A_N Y Y_N PC PC_B VCC VGND VPWR w_n38_544# VSUBS
X0 VGND A_N Y VSUBS sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.06195 ps=0.715 w=0.42 l=0.15
.ends

.subckt sbl_and2_x1 A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR w_n38_544# VSUBS
X0 VGND A_N Y VSUBS sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.06195 ps=0.715 w=0.42 l=0.15
.ends

.subckt sbl_and2_x1_pcb A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR w_n38_544# VSUBS
X0 VGND A_N Y VSUBS sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.06195 ps=0.715 w=0.42 l=0.15
.ends

.subckt sbl_chain PC PC_B VCC VGND VPWR in in_n other other_n out out_n
Xstage0 in in_n n1 n1n PC PC_B VCC VGND VPWR VPWR VGND sbl_buf_x2
Xstage1 n1 n1n other other_n n2 n2n PC PC_B VCC VGND VPWR VPWR VGND sbl_and2_x1_pcb
Xstage2 n2 n2n n2 n2n out out_n PC PC_B VCC VGND VPWR VPWR VGND sbl_and2_x1
C0 n1 VGND 1.6f
C1 n1n VGND 0.9f
C2 n2 VGND 3.0f
C3 n2 n2n 0.6f
C4 n2n VGND 1.55f
C5 out VGND 6.01f
C6 out_n PC 4.6f
C7 other VGND 0.2f
.ends
.end
