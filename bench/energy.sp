* energy supplied and returned by the own power-clock source of every SBL cell
* written by bench/energy_deck.tcl from bench/cascade_cells.tcl
.param vdd=1.8 vcc=0.5
.include energy_cascade.sp

* PC rises from 0 V at t = 0, and PC_B is half a cycle behind
vpc pcs 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
vpcb pcbs 0 sin({vdd/2} {vdd/2} 500meg 0 0 90)
vvpwr vpwr 0 {vdd}
vvcc vcc 0 {vcc}

* sbl_buf_x2: its own source, in phase with PC, and its data, valid while the driver's phase is low
vown_sbl_buf_x2 own_sbl_buf_x2s 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
rown_sbl_buf_x2 own_sbl_buf_x2s own_sbl_buf_x2 50
vsbl_buf_x2_data_a sbl_buf_x2_data_a 0 pwl(0 1 1.99n 1 2.01n 0 7.99n 0 8.01n 1 13.99n 1 14.01n 0 15.99n 0 16.01n 1 17.99n 1 18.01n 0 21.99n
+ 0 22.01n 1 25.99n 1 26.01n 0 27.99n 0 28.01n 1 33.99n 1 34.01n 0)
bsbl_buf_x2_a sbl_buf_x2_a 0 v = v(pcs) * v(sbl_buf_x2_data_a)
bsbl_buf_x2_a_n sbl_buf_x2_a_n 0 v = v(pcs) * (1 - v(sbl_buf_x2_data_a))
xsbl_buf_x2 sbl_buf_x2_a sbl_buf_x2_a_n own_sbl_buf_x2 pcs pcbs vcc vpwr vcc vpwr
+ energy_cascade_sbl_buf_x2

* sbl_buf_x2_pcb: its own source, in phase with PC_B, and its data, valid while the driver's phase is low
vown_sbl_buf_x2_pcb own_sbl_buf_x2_pcbs 0 sin({vdd/2} {vdd/2} 500meg 0 0 90)
rown_sbl_buf_x2_pcb own_sbl_buf_x2_pcbs own_sbl_buf_x2_pcb 50
vsbl_buf_x2_pcb_data_a sbl_buf_x2_pcb_data_a 0 pwl(0 1 1.99n 1 2.01n 0 7.99n 0 8.01n 1 13.99n 1 14.01n 0 15.99n 0 16.01n 1 17.99n 1 18.01n 0 21.99n
+ 0 22.01n 1 25.99n 1 26.01n 0 27.99n 0 28.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_buf_x2_pcb_a sbl_buf_x2_pcb_a 0 v = v(pcbs) * v(sbl_buf_x2_pcb_data_a)
bsbl_buf_x2_pcb_a_n sbl_buf_x2_pcb_a_n 0 v = v(pcbs) * (1 - v(sbl_buf_x2_pcb_data_a))
xsbl_buf_x2_pcb sbl_buf_x2_pcb_a sbl_buf_x2_pcb_a_n own_sbl_buf_x2_pcb pcs pcbs vcc vpwr vcc vpwr
+ energy_cascade_sbl_buf_x2_pcb

* sbl_and2_x1: its own source, in phase with PC, and its data, valid while the driver's phase is low
vown_sbl_and2_x1 own_sbl_and2_x1s 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
rown_sbl_and2_x1 own_sbl_and2_x1s own_sbl_and2_x1 50
vsbl_and2_x1_data_a sbl_and2_x1_data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1 15.99n 1 16.01n 0 19.99n
+ 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0)
bsbl_and2_x1_a sbl_and2_x1_a 0 v = v(pcs) * v(sbl_and2_x1_data_a)
bsbl_and2_x1_a_n sbl_and2_x1_a_n 0 v = v(pcs) * (1 - v(sbl_and2_x1_data_a))
vsbl_and2_x1_data_b sbl_and2_x1_data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1 19.99n 1 20.01n 0 21.99n 0
+ 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0)
bsbl_and2_x1_b sbl_and2_x1_b 0 v = v(pcs) * v(sbl_and2_x1_data_b)
bsbl_and2_x1_b_n sbl_and2_x1_b_n 0 v = v(pcs) * (1 - v(sbl_and2_x1_data_b))
xsbl_and2_x1 sbl_and2_x1_a sbl_and2_x1_a_n sbl_and2_x1_b sbl_and2_x1_b_n own_sbl_and2_x1 pcs pcbs vcc
+ vpwr vcc vpwr energy_cascade_sbl_and2_x1

* sbl_and2_x1_pcb: its own source, in phase with PC_B, and its data, valid while the driver's phase is low
vown_sbl_and2_x1_pcb own_sbl_and2_x1_pcbs 0 sin({vdd/2} {vdd/2} 500meg 0 0 90)
rown_sbl_and2_x1_pcb own_sbl_and2_x1_pcbs own_sbl_and2_x1_pcb 50
vsbl_and2_x1_pcb_data_a sbl_and2_x1_pcb_data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1 15.99n 1 16.01n 0 19.99n
+ 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_and2_x1_pcb_a sbl_and2_x1_pcb_a 0 v = v(pcbs) * v(sbl_and2_x1_pcb_data_a)
bsbl_and2_x1_pcb_a_n sbl_and2_x1_pcb_a_n 0 v = v(pcbs) * (1 - v(sbl_and2_x1_pcb_data_a))
vsbl_and2_x1_pcb_data_b sbl_and2_x1_pcb_data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1 19.99n 1 20.01n 0 21.99n 0
+ 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_and2_x1_pcb_b sbl_and2_x1_pcb_b 0 v = v(pcbs) * v(sbl_and2_x1_pcb_data_b)
bsbl_and2_x1_pcb_b_n sbl_and2_x1_pcb_b_n 0 v = v(pcbs) * (1 - v(sbl_and2_x1_pcb_data_b))
xsbl_and2_x1_pcb sbl_and2_x1_pcb_a sbl_and2_x1_pcb_a_n sbl_and2_x1_pcb_b sbl_and2_x1_pcb_b_n
+ own_sbl_and2_x1_pcb pcs pcbs vcc vpwr vcc vpwr energy_cascade_sbl_and2_x1_pcb

* sbl_xor2_x1: its own source, in phase with PC, and its data, valid while the driver's phase is low
vown_sbl_xor2_x1 own_sbl_xor2_x1s 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
rown_sbl_xor2_x1 own_sbl_xor2_x1s own_sbl_xor2_x1 50
vsbl_xor2_x1_data_a sbl_xor2_x1_data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1 15.99n 1 16.01n 0 19.99n
+ 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0)
bsbl_xor2_x1_a sbl_xor2_x1_a 0 v = v(pcs) * v(sbl_xor2_x1_data_a)
bsbl_xor2_x1_a_n sbl_xor2_x1_a_n 0 v = v(pcs) * (1 - v(sbl_xor2_x1_data_a))
vsbl_xor2_x1_data_b sbl_xor2_x1_data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1 19.99n 1 20.01n 0 21.99n 0
+ 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0)
bsbl_xor2_x1_b sbl_xor2_x1_b 0 v = v(pcs) * v(sbl_xor2_x1_data_b)
bsbl_xor2_x1_b_n sbl_xor2_x1_b_n 0 v = v(pcs) * (1 - v(sbl_xor2_x1_data_b))
xsbl_xor2_x1 sbl_xor2_x1_a sbl_xor2_x1_a_n sbl_xor2_x1_b sbl_xor2_x1_b_n own_sbl_xor2_x1 pcs pcbs vcc
+ vpwr vcc vpwr energy_cascade_sbl_xor2_x1

* sbl_xor2_x1_pcb: its own source, in phase with PC_B, and its data, valid while the driver's phase is low
vown_sbl_xor2_x1_pcb own_sbl_xor2_x1_pcbs 0 sin({vdd/2} {vdd/2} 500meg 0 0 90)
rown_sbl_xor2_x1_pcb own_sbl_xor2_x1_pcbs own_sbl_xor2_x1_pcb 50
vsbl_xor2_x1_pcb_data_a sbl_xor2_x1_pcb_data_a 0 pwl(0 1 1.99n 1 2.01n 0 9.99n 0 10.01n 1 11.99n 1 12.01n 0 13.99n 0 14.01n 1 15.99n 1 16.01n 0 19.99n
+ 0 20.01n 1 21.99n 1 22.01n 0 23.99n 0 24.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_xor2_x1_pcb_a sbl_xor2_x1_pcb_a 0 v = v(pcbs) * v(sbl_xor2_x1_pcb_data_a)
bsbl_xor2_x1_pcb_a_n sbl_xor2_x1_pcb_a_n 0 v = v(pcbs) * (1 - v(sbl_xor2_x1_pcb_data_a))
vsbl_xor2_x1_pcb_data_b sbl_xor2_x1_pcb_data_b 0 pwl(0 1 1.99n 1 2.01n 0 5.99n 0 6.01n 1 7.99n 1 8.01n 0 13.99n 0 14.01n 1 19.99n 1 20.01n 0 21.99n 0
+ 22.01n 1 25.99n 1 26.01n 0 29.99n 0 30.01n 1 33.99n 1 34.01n 0) td=1n
bsbl_xor2_x1_pcb_b sbl_xor2_x1_pcb_b 0 v = v(pcbs) * v(sbl_xor2_x1_pcb_data_b)
bsbl_xor2_x1_pcb_b_n sbl_xor2_x1_pcb_b_n 0 v = v(pcbs) * (1 - v(sbl_xor2_x1_pcb_data_b))
xsbl_xor2_x1_pcb sbl_xor2_x1_pcb_a sbl_xor2_x1_pcb_a_n sbl_xor2_x1_pcb_b sbl_xor2_x1_pcb_b_n
+ own_sbl_xor2_x1_pcb pcs pcbs vcc vpwr vcc vpwr energy_cascade_sbl_xor2_x1_pcb

.control
set num_threads=1
set filetype=ascii
tran 10p 40n 0 10p

* power delivered by an ideal source is -v * i, split by sign, over the cycles
* in which its load shows the pattern
let own_sbl_buf_x2_power = -v(own_sbl_buf_x2s) * i(vown_sbl_buf_x2)
let own_sbl_buf_x2_outward = own_sbl_buf_x2_power * (own_sbl_buf_x2_power gt 0)
let own_sbl_buf_x2_inward = -own_sbl_buf_x2_power * (own_sbl_buf_x2_power lt 0)
let own_sbl_buf_x2_heat = i(vown_sbl_buf_x2) * i(vown_sbl_buf_x2) * 50
meas tran own_sbl_buf_x2_supplied integ own_sbl_buf_x2_outward from=6e-09 to=3.8e-08
meas tran own_sbl_buf_x2_returned integ own_sbl_buf_x2_inward from=6e-09 to=3.8e-08
meas tran own_sbl_buf_x2_resistor integ own_sbl_buf_x2_heat from=6e-09 to=3.8e-08
let own_sbl_buf_x2_pcb_power = -v(own_sbl_buf_x2_pcbs) * i(vown_sbl_buf_x2_pcb)
let own_sbl_buf_x2_pcb_outward = own_sbl_buf_x2_pcb_power * (own_sbl_buf_x2_pcb_power gt 0)
let own_sbl_buf_x2_pcb_inward = -own_sbl_buf_x2_pcb_power * (own_sbl_buf_x2_pcb_power lt 0)
let own_sbl_buf_x2_pcb_heat = i(vown_sbl_buf_x2_pcb) * i(vown_sbl_buf_x2_pcb) * 50
meas tran own_sbl_buf_x2_pcb_supplied integ own_sbl_buf_x2_pcb_outward from=7e-09 to=3.9e-08
meas tran own_sbl_buf_x2_pcb_returned integ own_sbl_buf_x2_pcb_inward from=7e-09 to=3.9e-08
meas tran own_sbl_buf_x2_pcb_resistor integ own_sbl_buf_x2_pcb_heat from=7e-09 to=3.9e-08
let own_sbl_and2_x1_power = -v(own_sbl_and2_x1s) * i(vown_sbl_and2_x1)
let own_sbl_and2_x1_outward = own_sbl_and2_x1_power * (own_sbl_and2_x1_power gt 0)
let own_sbl_and2_x1_inward = -own_sbl_and2_x1_power * (own_sbl_and2_x1_power lt 0)
let own_sbl_and2_x1_heat = i(vown_sbl_and2_x1) * i(vown_sbl_and2_x1) * 50
meas tran own_sbl_and2_x1_supplied integ own_sbl_and2_x1_outward from=6e-09 to=3.8e-08
meas tran own_sbl_and2_x1_returned integ own_sbl_and2_x1_inward from=6e-09 to=3.8e-08
meas tran own_sbl_and2_x1_resistor integ own_sbl_and2_x1_heat from=6e-09 to=3.8e-08
let own_sbl_and2_x1_pcb_power = -v(own_sbl_and2_x1_pcbs) * i(vown_sbl_and2_x1_pcb)
let own_sbl_and2_x1_pcb_outward = own_sbl_and2_x1_pcb_power * (own_sbl_and2_x1_pcb_power gt 0)
let own_sbl_and2_x1_pcb_inward = -own_sbl_and2_x1_pcb_power * (own_sbl_and2_x1_pcb_power lt 0)
let own_sbl_and2_x1_pcb_heat = i(vown_sbl_and2_x1_pcb) * i(vown_sbl_and2_x1_pcb) * 50
meas tran own_sbl_and2_x1_pcb_supplied integ own_sbl_and2_x1_pcb_outward from=7e-09 to=3.9e-08
meas tran own_sbl_and2_x1_pcb_returned integ own_sbl_and2_x1_pcb_inward from=7e-09 to=3.9e-08
meas tran own_sbl_and2_x1_pcb_resistor integ own_sbl_and2_x1_pcb_heat from=7e-09 to=3.9e-08
let own_sbl_xor2_x1_power = -v(own_sbl_xor2_x1s) * i(vown_sbl_xor2_x1)
let own_sbl_xor2_x1_outward = own_sbl_xor2_x1_power * (own_sbl_xor2_x1_power gt 0)
let own_sbl_xor2_x1_inward = -own_sbl_xor2_x1_power * (own_sbl_xor2_x1_power lt 0)
let own_sbl_xor2_x1_heat = i(vown_sbl_xor2_x1) * i(vown_sbl_xor2_x1) * 50
meas tran own_sbl_xor2_x1_supplied integ own_sbl_xor2_x1_outward from=6e-09 to=3.8e-08
meas tran own_sbl_xor2_x1_returned integ own_sbl_xor2_x1_inward from=6e-09 to=3.8e-08
meas tran own_sbl_xor2_x1_resistor integ own_sbl_xor2_x1_heat from=6e-09 to=3.8e-08
let own_sbl_xor2_x1_pcb_power = -v(own_sbl_xor2_x1_pcbs) * i(vown_sbl_xor2_x1_pcb)
let own_sbl_xor2_x1_pcb_outward = own_sbl_xor2_x1_pcb_power * (own_sbl_xor2_x1_pcb_power gt 0)
let own_sbl_xor2_x1_pcb_inward = -own_sbl_xor2_x1_pcb_power * (own_sbl_xor2_x1_pcb_power lt 0)
let own_sbl_xor2_x1_pcb_heat = i(vown_sbl_xor2_x1_pcb) * i(vown_sbl_xor2_x1_pcb) * 50
meas tran own_sbl_xor2_x1_pcb_supplied integ own_sbl_xor2_x1_pcb_outward from=7e-09 to=3.9e-08
meas tran own_sbl_xor2_x1_pcb_returned integ own_sbl_xor2_x1_pcb_inward from=7e-09 to=3.9e-08
meas tran own_sbl_xor2_x1_pcb_resistor integ own_sbl_xor2_x1_pcb_heat from=7e-09 to=3.9e-08

write energy.raw v(own_sbl_buf_x2s) i(vown_sbl_buf_x2) v(own_sbl_buf_x2_pcbs) i(vown_sbl_buf_x2_pcb)
+ v(own_sbl_and2_x1s) i(vown_sbl_and2_x1) v(own_sbl_and2_x1_pcbs) i(vown_sbl_and2_x1_pcb)
+ v(own_sbl_xor2_x1s) i(vown_sbl_xor2_x1) v(own_sbl_xor2_x1_pcbs) i(vown_sbl_xor2_x1_pcb)

echo "energy window own_sbl_buf_x2 source vown_sbl_buf_x2 node own_sbl_buf_x2s resistor 50 from 6e-09 to 3.8e-08 cycles 16"
let supplied_fj = own_sbl_buf_x2_supplied / 16 * 1e15
let returned_fj = own_sbl_buf_x2_returned / 16 * 1e15
let returned_share = own_sbl_buf_x2_returned / own_sbl_buf_x2_supplied
let resistor_fj = own_sbl_buf_x2_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"

echo "energy window own_sbl_buf_x2_pcb source vown_sbl_buf_x2_pcb node own_sbl_buf_x2_pcbs resistor 50 from 7e-09 to 3.9e-08 cycles 16"
let supplied_fj = own_sbl_buf_x2_pcb_supplied / 16 * 1e15
let returned_fj = own_sbl_buf_x2_pcb_returned / 16 * 1e15
let returned_share = own_sbl_buf_x2_pcb_returned / own_sbl_buf_x2_pcb_supplied
let resistor_fj = own_sbl_buf_x2_pcb_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"

echo "energy window own_sbl_and2_x1 source vown_sbl_and2_x1 node own_sbl_and2_x1s resistor 50 from 6e-09 to 3.8e-08 cycles 16"
let supplied_fj = own_sbl_and2_x1_supplied / 16 * 1e15
let returned_fj = own_sbl_and2_x1_returned / 16 * 1e15
let returned_share = own_sbl_and2_x1_returned / own_sbl_and2_x1_supplied
let resistor_fj = own_sbl_and2_x1_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"

echo "energy window own_sbl_and2_x1_pcb source vown_sbl_and2_x1_pcb node own_sbl_and2_x1_pcbs resistor 50 from 7e-09 to 3.9e-08 cycles 16"
let supplied_fj = own_sbl_and2_x1_pcb_supplied / 16 * 1e15
let returned_fj = own_sbl_and2_x1_pcb_returned / 16 * 1e15
let returned_share = own_sbl_and2_x1_pcb_returned / own_sbl_and2_x1_pcb_supplied
let resistor_fj = own_sbl_and2_x1_pcb_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"

echo "energy window own_sbl_xor2_x1 source vown_sbl_xor2_x1 node own_sbl_xor2_x1s resistor 50 from 6e-09 to 3.8e-08 cycles 16"
let supplied_fj = own_sbl_xor2_x1_supplied / 16 * 1e15
let returned_fj = own_sbl_xor2_x1_returned / 16 * 1e15
let returned_share = own_sbl_xor2_x1_returned / own_sbl_xor2_x1_supplied
let resistor_fj = own_sbl_xor2_x1_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"

echo "energy window own_sbl_xor2_x1_pcb source vown_sbl_xor2_x1_pcb node own_sbl_xor2_x1_pcbs resistor 50 from 7e-09 to 3.9e-08 cycles 16"
let supplied_fj = own_sbl_xor2_x1_pcb_supplied / 16 * 1e15
let returned_fj = own_sbl_xor2_x1_pcb_returned / 16 * 1e15
let returned_share = own_sbl_xor2_x1_pcb_returned / own_sbl_xor2_x1_pcb_supplied
let resistor_fj = own_sbl_xor2_x1_pcb_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"
.endc
.end
