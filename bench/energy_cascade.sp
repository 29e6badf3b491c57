* power-clock cascades around every SBL cell on a source of its own, written by bench/energy_deck.tcl
* from bench/cascade_cells.tcl; each is the cascade of the cascade bench with the cell's
* tapped pin on own, 50 ohm in each shared phase, and VCC and VPWR of the cell on ports of their own

.subckt cascade_sbl_buf_x2 a a_n pc_in pcb_in own ideal vcc vpwr cut_vcc cut_vpwr y y_n load=0
xdriver_a a a_n d_a d_a_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cd_a d_a 0 2f
cd_a_n d_a_n 0 2f
xcut d_a d_a_n y y_n own pcb_in cut_vcc 0 cut_vpwr sbl_buf_x2
cy y 0 2f
cy_n y_n 0 2f
cload_y y 0 {load}
cload_y_n y_n 0 {load}
xfanout1 y y_n f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cf1 f1 0 2f
cf1_n f1_n 0 2f
xfanout2 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cf2 f2 0 2f
cf2_n f2_n 0 2f
.ends

.subckt energy_cascade_sbl_buf_x2 a a_n own pc pc_b vcc vpwr cut_vcc cut_vpwr
rpc pc pc_in 50
rpcb pc_b pcb_in 50
xcascade a a_n pc_in pcb_in own pc vcc vpwr cut_vcc cut_vpwr y y_n cascade_sbl_buf_x2
.ends

.subckt cascade_sbl_buf_x2_pcb a a_n pc_in pcb_in own ideal vcc vpwr cut_vcc cut_vpwr y y_n load=0
xdriver_a a a_n d_a d_a_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cd_a d_a 0 2f
cd_a_n d_a_n 0 2f
xcut d_a d_a_n y y_n pc_in own cut_vcc 0 cut_vpwr sbl_buf_x2_pcb
cy y 0 2f
cy_n y_n 0 2f
cload_y y 0 {load}
cload_y_n y_n 0 {load}
xfanout1 y y_n f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cf1 f1 0 2f
cf1_n f1_n 0 2f
xfanout2 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cf2 f2 0 2f
cf2_n f2_n 0 2f
.ends

.subckt energy_cascade_sbl_buf_x2_pcb a a_n own pc pc_b vcc vpwr cut_vcc cut_vpwr
rpc pc pc_in 50
rpcb pc_b pcb_in 50
xcascade a a_n pc_in pcb_in own pc_b vcc vpwr cut_vcc cut_vpwr y y_n cascade_sbl_buf_x2_pcb
.ends

.subckt cascade_sbl_and2_x1 a a_n b b_n pc_in pcb_in own ideal vcc vpwr cut_vcc cut_vpwr y y_n load=0
xdriver_a a a_n d_a d_a_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cd_a d_a 0 2f
cd_a_n d_a_n 0 2f
xdriver_b b b_n d_b d_b_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cd_b d_b 0 2f
cd_b_n d_b_n 0 2f
xcut d_a d_a_n d_b d_b_n y y_n own pcb_in cut_vcc 0 cut_vpwr sbl_and2_x1
cy y 0 2f
cy_n y_n 0 2f
cload_y y 0 {load}
cload_y_n y_n 0 {load}
xfanout1 y y_n ideal 0 f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_and2_x1_pcb
cf1 f1 0 2f
cf1_n f1_n 0 2f
xfanout2 ideal 0 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_and2_x1_pcb
cf2 f2 0 2f
cf2_n f2_n 0 2f
.ends

.subckt energy_cascade_sbl_and2_x1 a a_n b b_n own pc pc_b vcc vpwr cut_vcc cut_vpwr
rpc pc pc_in 50
rpcb pc_b pcb_in 50
xcascade a a_n b b_n pc_in pcb_in own pc vcc vpwr cut_vcc cut_vpwr y y_n cascade_sbl_and2_x1
.ends

.subckt cascade_sbl_and2_x1_pcb a a_n b b_n pc_in pcb_in own ideal vcc vpwr cut_vcc cut_vpwr y y_n load=0
xdriver_a a a_n d_a d_a_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cd_a d_a 0 2f
cd_a_n d_a_n 0 2f
xdriver_b b b_n d_b d_b_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cd_b d_b 0 2f
cd_b_n d_b_n 0 2f
xcut d_a d_a_n d_b d_b_n y y_n pc_in own cut_vcc 0 cut_vpwr sbl_and2_x1_pcb
cy y 0 2f
cy_n y_n 0 2f
cload_y y 0 {load}
cload_y_n y_n 0 {load}
xfanout1 y y_n ideal 0 f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_and2_x1
cf1 f1 0 2f
cf1_n f1_n 0 2f
xfanout2 ideal 0 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_and2_x1
cf2 f2 0 2f
cf2_n f2_n 0 2f
.ends

.subckt energy_cascade_sbl_and2_x1_pcb a a_n b b_n own pc pc_b vcc vpwr cut_vcc cut_vpwr
rpc pc pc_in 50
rpcb pc_b pcb_in 50
xcascade a a_n b b_n pc_in pcb_in own pc_b vcc vpwr cut_vcc cut_vpwr y y_n cascade_sbl_and2_x1_pcb
.ends

.subckt cascade_sbl_xor2_x1 a a_n b b_n pc_in pcb_in own ideal vcc vpwr cut_vcc cut_vpwr y y_n load=0
xdriver_a a a_n d_a d_a_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cd_a d_a 0 2f
cd_a_n d_a_n 0 2f
xdriver_b b b_n d_b d_b_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2_pcb
cd_b d_b 0 2f
cd_b_n d_b_n 0 2f
xcut d_a d_a_n d_b d_b_n y y_n own pcb_in cut_vcc 0 cut_vpwr sbl_xor2_x1
cy y 0 2f
cy_n y_n 0 2f
cload_y y 0 {load}
cload_y_n y_n 0 {load}
xfanout1 y y_n ideal 0 f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_xor2_x1_pcb
cf1 f1 0 2f
cf1_n f1_n 0 2f
xfanout2 ideal 0 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_xor2_x1_pcb
cf2 f2 0 2f
cf2_n f2_n 0 2f
.ends

.subckt energy_cascade_sbl_xor2_x1 a a_n b b_n own pc pc_b vcc vpwr cut_vcc cut_vpwr
rpc pc pc_in 50
rpcb pc_b pcb_in 50
xcascade a a_n b b_n pc_in pcb_in own pc vcc vpwr cut_vcc cut_vpwr y y_n cascade_sbl_xor2_x1
.ends

.subckt cascade_sbl_xor2_x1_pcb a a_n b b_n pc_in pcb_in own ideal vcc vpwr cut_vcc cut_vpwr y y_n load=0
xdriver_a a a_n d_a d_a_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cd_a d_a 0 2f
cd_a_n d_a_n 0 2f
xdriver_b b b_n d_b d_b_n pc_in pcb_in vcc 0 vpwr sbl_buf_x2
cd_b d_b 0 2f
cd_b_n d_b_n 0 2f
xcut d_a d_a_n d_b d_b_n y y_n pc_in own cut_vcc 0 cut_vpwr sbl_xor2_x1_pcb
cy y 0 2f
cy_n y_n 0 2f
cload_y y 0 {load}
cload_y_n y_n 0 {load}
xfanout1 y y_n ideal 0 f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_xor2_x1
cf1 f1 0 2f
cf1_n f1_n 0 2f
xfanout2 ideal 0 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_xor2_x1
cf2 f2 0 2f
cf2_n f2_n 0 2f
.ends

.subckt energy_cascade_sbl_xor2_x1_pcb a a_n b b_n own pc pc_b vcc vpwr cut_vcc cut_vpwr
rpc pc pc_in 50
rpcb pc_b pcb_in 50
xcascade a a_n b b_n pc_in pcb_in own pc_b vcc vpwr cut_vcc cut_vpwr y y_n cascade_sbl_xor2_x1_pcb
.ends
