* written by tech/cdl.tcl from cells/sbl_fill_x4/sbl_fill_x4.sch with xschem
.subckt sbl_fill_x4 PC PC_B VCC VGND VPWR
*.PININFO PC:B PC_B:B VCC:B VGND:B VPWR:B
.ends
