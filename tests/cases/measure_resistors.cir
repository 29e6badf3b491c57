* known resistors in place of a cell, supplies named as the leakage decks name them
vcell_vpwr cell_vpwr 0 1.8
vcell_vccs cell_vccs 0 0.5
vcell_pc cell_pc 0 0
vcell_pcb cell_pcb 0 0
rwell cell_vpwr 0 1g
rjunction cell_vpwr cell_pc 2g
rlogic cell_vccs 0 250meg
