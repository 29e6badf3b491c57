* a routed block of three buffers with the capacitance of its wiring
.subckt sbl_buf_x2 A A_N Y Y_N PC PC_B VCC VGND VPWR w_n38_544# VSUBS
X0 VGND A_N Y VSUBS sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.06195 ps=0.715 w=0.42 l=0.15
.ends

.subckt sbl_buf_x2_pcb A A_N Y Y_N PC PC_B VCC VGND VPWR w_n38_544# VSUBS
X0 VGND A_N Y VSUBS sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.06195 ps=0.715 w=0.42 l=0.15
.ends

.subckt sbl_chain PC PC_B VCC VGND VPWR in in_n out out_n
Xstage0 in in_n n1 n1n PC PC_B VCC VGND VPWR VPWR VGND sbl_buf_x2
Xstage1 n1 n1n n2 n2n PC PC_B VCC VGND VPWR VPWR VGND
+ sbl_buf_x2_pcb
Xstage2 n2 n2n out out_n PC PC_B VCC VGND VPWR VPWR VGND sbl_buf_x2
C0 n1 VGND 3.61f
C1 n1 n1n 0.5f
C2 n1n VGND 1.0f
C3 n2 VGND 2f
C4 n2n VGND 3.81f
C5 out VGND 6.0f
C6 out_n PC 5.79f
C7 in VGND 0.3f
C8 in_n n1 -0
.ends
.end
