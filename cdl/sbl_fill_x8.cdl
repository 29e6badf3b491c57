* written by tech/cdl.tcl from cells/sbl_fill_x8/sbl_fill_x8.sch with xschem
.subckt sbl_fill_x8 PC PC_B VCC VGND VPWR
*.PININFO PC:B PC_B:B VCC:B VGND:B VPWR:B
.ends
