* Y follows PC through 10k, with 30k to VPWR; its time constant is 7.5k times the load
.subckt char_rc A A_N Y Y_N PC PC_B VCC VGND VPWR
rpc PC Y 10k
rpwr VPWR Y 30k
ryn Y_N VGND 1g
.ends
