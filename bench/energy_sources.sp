* power-clock, supplies and driver data of the energy bench

* PC rises from 0 V at t = 0, and PC_B is half a cycle behind
vpc pcs 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
vpcb pcbs 0 sin({vdd/2} {vdd/2} 500meg 0 0 90)
vvpwr vpwr 0 {vdd}
vvcc vcc 0 {vcc}

* own sources of the cells under test, in phase with PC and PC_B
vown_pc own_pcs 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
rown_pc own_pcs own_pc 50
vown_pcb own_pcbs 0 sin({vdd/2} {vdd/2} 500meg 0 0 90)
rown_pcb own_pcbs own_pcb 50

* two start-up bits (1 0), then 0011101001101110, one bit a cycle
vbit bit 0 pwl(1e-11 1 1.99e-09 1 2.01e-09 0 3.99e-09 0 4.01e-09 0 5.99e-09 0
+ 6.01e-09 0 7.99e-09 0 8.01e-09 1 9.99e-09 1 1.001e-08 1 1.199e-08 1 1.201e-08 1 1.399e-08 1
+ 1.401e-08 0 1.599e-08 0 1.601e-08 1 1.799e-08 1 1.801e-08 0 1.999e-08 0 2.001e-08 0 2.199e-08 0
+ 2.201e-08 1 2.399e-08 1 2.401e-08 1 2.599e-08 1 2.601e-08 0 2.799e-08 0 2.801e-08 1 2.999e-08 1
+ 3.001e-08 1 3.199e-08 1 3.201e-08 1 3.399e-08 1 3.401e-08 0 3.599e-08 0)

* the same bits half a cycle later, for the cascade whose driver is on PC
vbitb bitb 0 pwl(1.01e-09 1 2.99e-09 1 3.01e-09 0 4.99e-09 0 5.01e-09 0 6.99e-09 0
+ 7.01e-09 0 8.99e-09 0 9.01e-09 1 1.099e-08 1 1.101e-08 1 1.299e-08 1 1.301e-08 1 1.499e-08 1
+ 1.501e-08 0 1.699e-08 0 1.701e-08 1 1.899e-08 1 1.901e-08 0 2.099e-08 0 2.101e-08 0 2.299e-08 0
+ 2.301e-08 1 2.499e-08 1 2.501e-08 1 2.699e-08 1 2.701e-08 0 2.899e-08 0 2.901e-08 1 3.099e-08 1
+ 3.101e-08 1 3.299e-08 1 3.301e-08 1 3.499e-08 1 3.501e-08 0 3.699e-08 0)

* a driver's inputs are the other phase times the bit, so they are valid while
* the driver's own phase is low
bda da 0 v = v(pcs) * v(bit)
bdan dan 0 v = v(pcs) * (1 - v(bit))
bdb db 0 v = v(pcbs) * v(bitb)
bdbn dbn 0 v = v(pcbs) * (1 - v(bitb))
