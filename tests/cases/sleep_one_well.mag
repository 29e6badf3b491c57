magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 200 1200
<< nwell >>
rect -38 544 130 1126
<< metal1 >>
rect 0 0 92 48
<< end >>
