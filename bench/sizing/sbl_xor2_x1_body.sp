* schematic cascade of sbl_xor2_x1 for its sizing, included by the deck of
* each corner, which loads the models and sets vdd and the temperature

* widths in um of every logic device, each boost PMOS and each boost NMOS
.param logic_w = 0.42 boost_p_w = 1.26 boost_n_w = 0.42

* The A and A_N devices sit next to VCC in the pull-ups (nu1, nu2) and next to
* VGND in the pull-downs (nd1, nd2), and each serves a path of both rails.
* Diffusion geometry is written as the kit's xschem symbols write it.
.subckt sbl_xor2_x1 A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR
XL1 VCC A nu1 VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL2 nu1 B_N Y VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL3 nu1 B Y_N VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL4 VCC A_N nu2 VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL5 nu2 B Y VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL6 nu2 B_N Y_N VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL7 Y_N B_N nd1 VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL8 Y B nd1 VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL9 nd1 A VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL10 Y_N B nd2 VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL11 Y B_N nd2 VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XL12 nd2 A_N VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={logic_w} nf=1
+ ad={logic_w * 0.29} as={logic_w * 0.29} pd={2 * (logic_w + 0.29)} ps={2 * (logic_w + 0.29)}
+ nrd={0.29 / logic_w} nrs={0.29 / logic_w}
XB1 Y Y_N PC VPWR sky130_fd_pr__pfet_01v8_hvt l=0.15 w={boost_p_w} nf=1
+ ad={boost_p_w * 0.29} as={boost_p_w * 0.29} pd={2 * (boost_p_w + 0.29)} ps={2 * (boost_p_w + 0.29)}
+ nrd={0.29 / boost_p_w} nrs={0.29 / boost_p_w}
XB2 Y_N Y PC VPWR sky130_fd_pr__pfet_01v8_hvt l=0.15 w={boost_p_w} nf=1
+ ad={boost_p_w * 0.29} as={boost_p_w * 0.29} pd={2 * (boost_p_w + 0.29)} ps={2 * (boost_p_w + 0.29)}
+ nrd={0.29 / boost_p_w} nrs={0.29 / boost_p_w}
XB3 Y Y_N VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={boost_n_w} nf=1
+ ad={boost_n_w * 0.29} as={boost_n_w * 0.29} pd={2 * (boost_n_w + 0.29)} ps={2 * (boost_n_w + 0.29)}
+ nrd={0.29 / boost_n_w} nrs={0.29 / boost_n_w}
XB4 Y_N Y VGND VGND sky130_fd_pr__nfet_01v8 l=0.15 w={boost_n_w} nf=1
+ ad={boost_n_w * 0.29} as={boost_n_w * 0.29} pd={2 * (boost_n_w + 0.29)} ps={2 * (boost_n_w + 0.29)}
+ nrd={0.29 / boost_n_w} nrs={0.29 / boost_n_w}
.ends sbl_xor2_x1

.subckt sbl_xor2_x1_pcb A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR
x1 A A_N B B_N Y Y_N PC_B PC VCC VGND VPWR sbl_xor2_x1
.ends sbl_xor2_x1_pcb

* drivers: the study's netlist of sbl_buf_x2, which is cdl/sbl_buf_x2.cdl with
* the kit symbols' diffusion geometry, and its twin as cdl/sbl_buf_x2_pcb.cdl
.include bench/study/sbl_buf_x2.spice
.subckt sbl_buf_x2_pcb A A_N Y Y_N PC PC_B VCC VGND VPWR
x1 A A_N Y Y_N PC_B PC VCC VGND VPWR sbl_buf_x2
.ends sbl_buf_x2_pcb

* power-clock, 500 MHz from 0 to vdd, PC_B 180 degrees behind PC, with one
* 50 ohm resistor for each phase of the bench
vpc pc 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 -90)
vpcb pc_b 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 90)
vvpwr vpwr 0 {vdd}
vvcc vcc 0 0.5
rpc pc bench_pc 50
rpcb pc_b bench_pcb 50

* data, a value a cycle, changing while PC is at 0 V. A and B start with the
* values 00 and 11 and then run 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11,
* which steps from every value to every value once, holds included. C feeds
* the fanouts' other input pair.
vbit_a bit_a 0 pwl(0 0 1.99n 0 2.01n 1 3.99n 1 4.01n 0 11.99n 0 12.01n 1 13.99n 1 14.01n 0
+ 15.99n 0 16.01n 1 17.99n 1 18.01n 0 21.99n 0 22.01n 1 23.99n 1 24.01n 0 25.99n 0 26.01n 1)
vbit_b bit_b 0 pwl(0 0 1.99n 0 2.01n 1 3.99n 1 4.01n 0 7.99n 0 8.01n 1 9.99n 1 10.01n 0
+ 15.99n 0 16.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 27.99n 1 28.01n 0 31.99n 0 32.01n 1)
vbit_c bit_c 0 pwl(0 1 1.99n 1 2.01n 0 7.99n 0 8.01n 1 13.99n 1 14.01n 0 15.99n 0 16.01n 1
+ 17.99n 1 18.01n 0 21.99n 0 22.01n 1 25.99n 1 26.01n 0 27.99n 0 28.01n 1 33.99n 1 34.01n 0)

* the drivers' inputs and the fanouts' other pair are valid while PC is high
ba_in a_in 0 v = v(pc) * v(bit_a)
ba_in_n a_in_n 0 v = v(pc) * (1 - v(bit_a))
bb_in b_in 0 v = v(pc) * v(bit_b)
bb_in_n b_in_n 0 v = v(pc) * (1 - v(bit_b))
bc c 0 v = v(pc) * v(bit_c)
bc_n c_n 0 v = v(pc) * (1 - v(bit_c))

* sbl_xor2_x1 on PC, driven by two buffers on PC_B and loaded by two twins on
* PC_B, one on its A pair and one on its B pair, with 2 fF of wire on every rail
xdriver_a a_in a_in_n a a_n bench_pc bench_pcb vcc 0 vpwr sbl_buf_x2_pcb
xdriver_b b_in b_in_n b b_n bench_pc bench_pcb vcc 0 vpwr sbl_buf_x2_pcb
ca a 0 2f
ca_n a_n 0 2f
cb b 0 2f
cb_n b_n 0 2f
xcut a a_n b b_n y y_n bench_pc bench_pcb vcc 0 vpwr sbl_xor2_x1
cy y 0 2f
cy_n y_n 0 2f
xfanout1 y y_n c c_n f1 f1_n bench_pc bench_pcb vcc 0 vpwr sbl_xor2_x1_pcb
xfanout2 c c_n y y_n f2 f2_n bench_pc bench_pcb vcc 0 vpwr sbl_xor2_x1_pcb
cf1 f1 0 2f
cf1_n f1_n 0 2f
cf2 f2 0 2f
cf2_n f2_n 0 2f

.csparam peak = {vdd}

* In each phase-high half cycle of the cell under test after the two start-up
* cycles (PC above half its peak) the maximum of each rail is printed. The
* swing is the lowest maximum of the rail that should be high over the peak,
* and a half cycle is wrong when the other rail passes half the peak or
* reaches that maximum.
.control
set num_threads=1
* set as in the kit's spinit, because without it the model check writes
* bsim4v5.out into the folder that ngspice runs in
set ng_nomodcheck
tran 10p 38n 0 10p
compose expected values 0 0 1 0 1 0 0 1 1 1 1 0 1 1 0 0
let lowest = 2
let worst = -1
let wrong = 0
let index = 0
while index < 16
  let start = (index + 3.25) * 2e-9
  let stop = start + 1e-9
  meas tran y_max max v(y) from=$&start to=$&stop
  meas tran y_n_max max v(y_n) from=$&start to=$&stop
  let value = expected[index]
  if value > 0.5
    let high = y_max
    let low = y_n_max
  else
    let high = y_n_max
    let low = y_max
  end
  let fraction = high / peak
  let bad = 0
  if low > 0.5 * peak
    let bad = 1
  end
  if low >= high
    let bad = 1
  end
  let wrong = wrong + bad
  if fraction < lowest
    let lowest = fraction
    let worst = index
  end
  echo "half_cycle $&index value $&value y_max $&y_max y_n_max $&y_n_max swing $&fraction wrong $&bad"
  let index = index + 1
end
echo "swing = $&lowest"
echo "worst_half_cycle = $&worst"
echo "wrong_half_cycles = $&wrong"
.endc
