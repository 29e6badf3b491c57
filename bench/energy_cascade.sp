* power-clock cascades around a buffer twin on a source of its own

* sbl_buf_x2 under test: driver and fanouts are twins on PC_B, the cell under
* test has its boost sources on own_pc and its VCC and VPWR on ports of their own
.subckt energy_cascade_pc a a_n own_pc pc pc_b vcc vpwr cut_vcc cut_vpwr
rpc pc pc_in 50
rpcb pc_b pcb_in 50
xdrv a a_n d d_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cd d 0 2f
cdn d_n 0 2f
xcut d d_n y y_n own_pc pcb_in cut_vcc 0 cut_vpwr sbl_buf_x2
cy y 0 2f
cyn y_n 0 2f
xf1 y y_n f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cf1 f1 0 2f
cf1n f1_n 0 2f
xf2 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cf2 f2 0 2f
cf2n f2_n 0 2f
.ends

* sbl_buf_x2_pcb under test, the same with the phases exchanged
.subckt energy_cascade_pcb a a_n own_pcb pc pc_b vcc vpwr cut_vcc cut_vpwr
rpc pc pc_in 50
rpcb pc_b pcb_in 50
xdrv a a_n d d_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cd d 0 2f
cdn d_n 0 2f
xcut d d_n y y_n pc_in own_pcb cut_vcc 0 cut_vpwr sbl_buf_x2_pcb
cy y 0 2f
cyn y_n 0 2f
xf1 y y_n f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cf1 f1 0 2f
cf1n f1_n 0 2f
xf2 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cf2 f2 0 2f
cf2n f2_n 0 2f
.ends
