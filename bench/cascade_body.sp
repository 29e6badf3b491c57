* cascades of every SBL cell around their own ideal data, written by bench/cascade_deck.tcl from
* bench/cascade_cells.tcl; the deck that includes this sets extra and places each cascade

* power-clock, 500 MHz from 0 to vdd, PC_B 180 degrees behind PC
vpc pc 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 -90)
vpcb pc_b 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 90)
vvpwr vpwr 0 {vdd}
vvcc vcc 0 {vcc}

* sbl_buf_x2 on PC: its data, valid while the driver's phase is low, and 50 ohm in each phase
vsbl_buf_x2_data_a sbl_buf_x2_data_a 0 pwl(0 1 1.99n 1 2.01n 0 7.99n 0 8.01n 1 13.99n 1 14.01n 0 15.99n 0 16.01n 1 17.99n 1 18.01n 0 21.99n
+ 0 22.01n 1 25.99n 1 26.01n 0 27.99n 0 28.01n 1 33.99n 1 34.01n 0)
bsbl_buf_x2_a sbl_buf_x2_a 0 v = v(pc) * v(sbl_buf_x2_data_a)
bsbl_buf_x2_a_n sbl_buf_x2_a_n 0 v = v(pc) * (1 - v(sbl_buf_x2_data_a))
rsbl_buf_x2_pc pc sbl_buf_x2_pc 50
rsbl_buf_x2_pcb pc_b sbl_buf_x2_pcb 50

* sbl_buf_x2_pcb on PC_B: its data, valid while the driver's phase is low, and 50 ohm in each phase
vsbl_buf_x2_pcb_data_a sbl_buf_x2_pcb_data_a 0 pwl(0 1 1.99n 1 2.01n 0 7.99n 0 8.01n 1 13.99n 1 14.01n 0 15.99n 0 16.01n 1 17.99n 1 18.01n 0 21.99n
+ 0 22.01n 1 25.99n 1 26.01n 0 27.99n 0 28.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_buf_x2_pcb_a sbl_buf_x2_pcb_a 0 v = v(pc_b) * v(sbl_buf_x2_pcb_data_a)
bsbl_buf_x2_pcb_a_n sbl_buf_x2_pcb_a_n 0 v = v(pc_b) * (1 - v(sbl_buf_x2_pcb_data_a))
rsbl_buf_x2_pcb_pc pc sbl_buf_x2_pcb_pc 50
rsbl_buf_x2_pcb_pcb pc_b sbl_buf_x2_pcb_pcb 50

* sbl_and2_x1 on PC: its data, valid while the driver's phase is low, and 50 ohm in each phase
vsbl_and2_x1_data_a sbl_and2_x1_data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1 15.99n 1 16.01n 0 19.99n
+ 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0)
bsbl_and2_x1_a sbl_and2_x1_a 0 v = v(pc) * v(sbl_and2_x1_data_a)
bsbl_and2_x1_a_n sbl_and2_x1_a_n 0 v = v(pc) * (1 - v(sbl_and2_x1_data_a))
vsbl_and2_x1_data_b sbl_and2_x1_data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1 19.99n 1 20.01n 0 21.99n 0
+ 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0)
bsbl_and2_x1_b sbl_and2_x1_b 0 v = v(pc) * v(sbl_and2_x1_data_b)
bsbl_and2_x1_b_n sbl_and2_x1_b_n 0 v = v(pc) * (1 - v(sbl_and2_x1_data_b))
rsbl_and2_x1_pc pc sbl_and2_x1_pc 50
rsbl_and2_x1_pcb pc_b sbl_and2_x1_pcb 50

* sbl_and2_x1_pcb on PC_B: its data, valid while the driver's phase is low, and 50 ohm in each phase
vsbl_and2_x1_pcb_data_a sbl_and2_x1_pcb_data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1 15.99n 1 16.01n 0 19.99n
+ 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_and2_x1_pcb_a sbl_and2_x1_pcb_a 0 v = v(pc_b) * v(sbl_and2_x1_pcb_data_a)
bsbl_and2_x1_pcb_a_n sbl_and2_x1_pcb_a_n 0 v = v(pc_b) * (1 - v(sbl_and2_x1_pcb_data_a))
vsbl_and2_x1_pcb_data_b sbl_and2_x1_pcb_data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1 19.99n 1 20.01n 0 21.99n 0
+ 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_and2_x1_pcb_b sbl_and2_x1_pcb_b 0 v = v(pc_b) * v(sbl_and2_x1_pcb_data_b)
bsbl_and2_x1_pcb_b_n sbl_and2_x1_pcb_b_n 0 v = v(pc_b) * (1 - v(sbl_and2_x1_pcb_data_b))
rsbl_and2_x1_pcb_pc pc sbl_and2_x1_pcb_pc 50
rsbl_and2_x1_pcb_pcb pc_b sbl_and2_x1_pcb_pcb 50

* sbl_xor2_x1 on PC: its data, valid while the driver's phase is low, and 50 ohm in each phase
vsbl_xor2_x1_data_a sbl_xor2_x1_data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1 15.99n 1 16.01n 0 19.99n
+ 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0)
bsbl_xor2_x1_a sbl_xor2_x1_a 0 v = v(pc) * v(sbl_xor2_x1_data_a)
bsbl_xor2_x1_a_n sbl_xor2_x1_a_n 0 v = v(pc) * (1 - v(sbl_xor2_x1_data_a))
vsbl_xor2_x1_data_b sbl_xor2_x1_data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1 19.99n 1 20.01n 0 21.99n 0
+ 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0)
bsbl_xor2_x1_b sbl_xor2_x1_b 0 v = v(pc) * v(sbl_xor2_x1_data_b)
bsbl_xor2_x1_b_n sbl_xor2_x1_b_n 0 v = v(pc) * (1 - v(sbl_xor2_x1_data_b))
rsbl_xor2_x1_pc pc sbl_xor2_x1_pc 50
rsbl_xor2_x1_pcb pc_b sbl_xor2_x1_pcb 50

* sbl_xor2_x1_pcb on PC_B: its data, valid while the driver's phase is low, and 50 ohm in each phase
vsbl_xor2_x1_pcb_data_a sbl_xor2_x1_pcb_data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1 15.99n 1 16.01n 0 19.99n
+ 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_xor2_x1_pcb_a sbl_xor2_x1_pcb_a 0 v = v(pc_b) * v(sbl_xor2_x1_pcb_data_a)
bsbl_xor2_x1_pcb_a_n sbl_xor2_x1_pcb_a_n 0 v = v(pc_b) * (1 - v(sbl_xor2_x1_pcb_data_a))
vsbl_xor2_x1_pcb_data_b sbl_xor2_x1_pcb_data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1 19.99n 1 20.01n 0 21.99n 0
+ 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_xor2_x1_pcb_b sbl_xor2_x1_pcb_b 0 v = v(pc_b) * v(sbl_xor2_x1_pcb_data_b)
bsbl_xor2_x1_pcb_b_n sbl_xor2_x1_pcb_b_n 0 v = v(pc_b) * (1 - v(sbl_xor2_x1_pcb_data_b))
rsbl_xor2_x1_pcb_pc pc sbl_xor2_x1_pcb_pc 50
rsbl_xor2_x1_pcb_pcb pc_b sbl_xor2_x1_pcb_pcb 50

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
