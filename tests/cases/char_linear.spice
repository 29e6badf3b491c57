* linear capacitors and resistors in place of a cell, for hand calculations
.subckt char_linear A A_N Y Y_N PC PC_B VCC VGND VPWR
ca A VGND 3f
cpair A A_N 1f
can A_N VGND 2f
cpc PC VGND 4f
cpcb PC_B VGND 1.5f
ry Y VGND 1g
ryn Y_N VGND 1g
rpwr VPWR VGND 18meg
rvcc VCC VGND 5meg
ra A VGND 36meg
ran A_N VGND 72meg
.ends
