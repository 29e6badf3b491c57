* power-clock cascade of sbl_and2_x1 at schematic level; the deck that
* includes this sets the models, temp, vdd and the widths wl, wbp and wbn

* cell under test, logic widths wl, boost PMOS wbp and boost NMOS wbn; the
* diffusion geometry is that of the kit's xschem symbols
.subckt sbl_and2_x1 A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR
XL1 VCC A n1 VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wl} nf=1 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XL2 n1 B Y VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wl} nf=1 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XL3 Y_N B n2 VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wl} nf=1 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XL4 n2 A VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wl} nf=1 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XL5 VCC A_N Y_N VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wl} nf=1 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XL6 VCC B_N Y_N VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wl} nf=1 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XL7 Y A_N VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wl} nf=1 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XL8 Y B_N VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wl} nf=1 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XB1 Y Y_N PC VPWR sky130_fd_pr__pfet_01v8_hvt l=0.15 w={wbp} nf=1 ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)} nrd={0.29/wbp} nrs={0.29/wbp}
XB2 Y_N Y PC VPWR sky130_fd_pr__pfet_01v8_hvt l=0.15 w={wbp} nf=1 ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)} nrd={0.29/wbp} nrs={0.29/wbp}
XB3 Y Y_N VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wbn} nf=1 ad={0.29*wbn} as={0.29*wbn} pd={2*(wbn+0.29)} ps={2*(wbn+0.29)} nrd={0.29/wbn} nrs={0.29/wbn}
XB4 Y_N Y VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={wbn} nf=1 ad={0.29*wbn} as={0.29*wbn} pd={2*(wbn+0.29)} ps={2*(wbn+0.29)} nrd={0.29/wbn} nrs={0.29/wbn}
.ends

.subckt sbl_and2_x1_pcb A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR
x1 A A_N B B_N Y Y_N PC_B PC VCC VGND VPWR sbl_and2_x1
.ends

* drivers, the exported buffer pair
.include cdl/sbl_buf_x2_pcb.cdl

* power-clock, 500 MHz from 0 to vdd, PC_B 180 degrees behind PC, each
* through 50 ohm
vpc pc 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 -90)
vpcb pc_b 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 90)
rpc pc cut_pc 50
rpcb pc_b cut_pcb 50
vvpwr vpwr 0 {vdd}
vvcc vcc 0 0.5

* data, a value 2 A + B a cycle: start-up 3 0, then 0102031121322330, so
* that every value is held and every value follows every other; each bit
* changes while PC is at 0 V
vdata_a data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1
+ 15.99n 1 16.01n 0 19.99n 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0)
vdata_b data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1
+ 19.99n 1 20.01n 0 21.99n 0 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0)

* drivers on PC_B, fed PC times the bit
bin_a in_a 0 v = v(pc) * v(data_a)
bin_an in_an 0 v = v(pc) * (1 - v(data_a))
bin_b in_b 0 v = v(pc) * v(data_b)
bin_bn in_bn 0 v = v(pc) * (1 - v(data_b))
xdriver_a in_a in_an a a_n cut_pc cut_pcb vcc 0 vpwr sbl_buf_x2_pcb
xdriver_b in_b in_bn b b_n cut_pc cut_pcb vcc 0 vpwr sbl_buf_x2_pcb
cdriver_a a 0 2f
cdriver_an a_n 0 2f
cdriver_b b 0 2f
cdriver_bn b_n 0 2f

* cell under test on PC
xcut a a_n b b_n y y_n cut_pc cut_pcb vcc 0 vpwr sbl_and2_x1
cy y 0 2f
cyn y_n 0 2f

* fanouts on PC_B, y on the A pair of one and the B pair of the other; the
* other pair holds 1, which loads y more than a held 0 does
bside side 0 v = v(pc)
xfanout1 y y_n side 0 f1 f1_n cut_pc cut_pcb vcc 0 vpwr sbl_and2_x1_pcb
xfanout2 side 0 y y_n f2 f2_n cut_pc cut_pcb vcc 0 vpwr sbl_and2_x1_pcb
cf1 f1 0 2f
cf1n f1_n 0 2f
cf2 f2 0 2f
cf2n f2_n 0 2f

.csparam peak = {vdd}

* the maxima of both rails in the middle half of each phase-high half
* cycle of PC after the start-up, with the value due on Y
.control
set num_threads=1
* the kit's spinit skips the model check too; at ss it writes bsim4v5.out
* into the folder ngspice runs in
set ng_nomodcheck
tran 10p 38n 0 10p
compose due values 0 0 0 0 0 1 0 0 0 0 1 0 0 1 1 0
let k = 0
while k < 16
  let start = (k + 3.25) * 2n
  let end = (k + 3.75) * 2n
  meas tran y_max max v(y) from=$&start to=$&end
  meas tran y_n_max max v(y_n) from=$&start to=$&end
  let value = due[k]
  echo "half_cycle $&k due $&value y $&y_max y_n $&y_n_max"
  let k = k + 1
end
echo "peak = $&peak"
.endc
