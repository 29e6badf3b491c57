* energy bench calibration: linear capacitors in place of the cells
.param vdd=1.8 vcc=0.5
.include energy_sources.sp

* large enough that supplied and returned energy differ by 28% and 13%, so a
* swapped sense cannot pass for the right one
cown_pc own_pc 0 1p
cown_pcb own_pcb 0 0.5p

.include energy_measure.sp
.end
