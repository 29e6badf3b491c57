* written by tech/cdl.tcl from cells/sbl_tap/sbl_tap.sch with xschem
.subckt sbl_tap PC PC_B VCC VGND VPWR
*.PININFO PC:B PC_B:B VCC:B VGND:B VPWR:B
.ends
