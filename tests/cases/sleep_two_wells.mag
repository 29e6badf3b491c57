magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 130 1126
rect 130 600 200 1126
<< end >>
