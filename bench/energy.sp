* energy supplied and returned by the own power-clock source of each buffer twin
.param vdd=1.8 vcc=0.5
.include energy_cascade.sp
.include energy_sources.sp

xpc da dan own_pc pcs pcbs vcc vpwr vcc vpwr energy_cascade_pc
xpcb db dbn own_pcb pcs pcbs vcc vpwr vcc vpwr energy_cascade_pcb

.include energy_measure.sp
.end
