* the ports of a two-input gate, for deck settings that read no figure
.subckt char_gate2 A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR
rpc PC Y 10k
rpwr VPWR Y 30k
ryn Y_N VGND 1g
.ends
