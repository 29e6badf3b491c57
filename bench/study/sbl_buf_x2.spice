* sbl_buf_x2 schematic netlist for the logic-stage study

.subckt sbl_buf_x2 A A_N Y Y_N PC PC_B VCC VGND VPWR

* logic stage
XL1 VCC A Y VGND sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XL2 Y A_N VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XL3 VCC A_N Y_N VGND sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XL4 Y_N A VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* boost stage
XB1 Y Y_N PC VPWR sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1.00 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB2 Y_N Y PC VPWR sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1.00 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB3 Y Y_N VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XB4 Y_N Y VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

.ends sbl_buf_x2
