* energy per cycle of sky130_fd_sc_hd buf_2, alone and with dlxtp_1, beside sbl_buf_x2
.param vdd=1.8 vcc=0.5
.include energy_cascade.sp
.include compare_data.sp

* shared power-clock and supplies
vpc pcs 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
vpcb pcbs 0 sin({vdd/2} {vdd/2} 500meg 0 0 90)
vvpwr vpwr 0 {vdd}
vvcc vcc 0 {vcc}

* sbl_buf_x2 on its own PC, VCC and VPWR sources
vsbl_pc sbl_pcs 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
rsbl_pc sbl_pcs sbl_pc 50
vsbl_vcc sbl_vcc 0 {vcc}
vsbl_vpwr sbl_vpwr 0 {vdd}
bda da 0 v = v(pcs) * v(bit)
bdan dan 0 v = v(pcs) * (1 - v(bit))
xsbl da dan sbl_pc pcs pcbs vcc vpwr sbl_vcc sbl_vpwr energy_cascade_pc

* static data, one bit a cycle
ekit kit_in 0 bit 0 {vdd}

* buf_2 alone: a kit buffer drives it, and it drives two buf_2 and 2 fF
vbuf_vpwr buf_vpwr 0 {vdd}
xbdrv kit_in 0 0 vpwr vpwr bd sky130_fd_sc_hd__buf_2
xbcut bd 0 0 buf_vpwr buf_vpwr by sky130_fd_sc_hd__buf_2
cby by 0 2f
xbf1 by 0 0 vpwr vpwr bf1 sky130_fd_sc_hd__buf_2
cbf1 bf1 0 2f
xbf2 by 0 0 vpwr vpwr bf2 sky130_fd_sc_hd__buf_2
cbf2 bf2 0 2f

* buf_2 followed by dlxtp_1, transparent in the middle half of each cycle,
* with the latch driving the same load
vlbuf_vpwr lbuf_vpwr 0 {vdd}
vlatch_vpwr latch_vpwr 0 {vdd}
vclock_vpwr clock_vpwr 0 {vdd}
vgate gate_in 0 pulse(0 {vdd} 0.49n 20p 20p 0.98n 2n)
xclock gate_in 0 0 clock_vpwr clock_vpwr gate sky130_fd_sc_hd__clkbuf_1
cgate gate 0 2f
xldrv kit_in 0 0 vpwr vpwr ld sky130_fd_sc_hd__buf_2
xlcut ld 0 0 lbuf_vpwr lbuf_vpwr lb sky130_fd_sc_hd__buf_2
xlatch lb gate 0 0 latch_vpwr latch_vpwr lq sky130_fd_sc_hd__dlxtp_1
clq lq 0 2f
xlf1 lq 0 0 vpwr vpwr lf1 sky130_fd_sc_hd__buf_2
clf1 lf1 0 2f
xlf2 lq 0 0 vpwr vpwr lf2 sky130_fd_sc_hd__buf_2
clf2 lf2 0 2f

.control
set num_threads=1
set filetype=ascii
tran 10p 72n 0 10p

let sbl_power = -v(sbl_pcs) * i(vsbl_pc)
let sbl_outward = sbl_power * (sbl_power gt 0)
let sbl_inward = -sbl_power * (sbl_power lt 0)
let sbl_vcc_power = -v(sbl_vcc) * i(vsbl_vcc)
let sbl_vpwr_power = -v(sbl_vpwr) * i(vsbl_vpwr)
let buf_power = -v(buf_vpwr) * i(vbuf_vpwr)
let lbuf_power = -v(lbuf_vpwr) * i(vlbuf_vpwr)
let latch_power = -v(latch_vpwr) * i(vlatch_vpwr)
let clock_power = -v(clock_vpwr) * i(vclock_vpwr)

* sbl_buf_x2 spends cycles 3 to 34 on the random bits, the kit cells 2 to 33
meas tran sbl_supplied integ sbl_outward from=6e-09 to=7e-08
meas tran sbl_returned integ sbl_inward from=6e-09 to=7e-08
meas tran sbl_vcc integ sbl_vcc_power from=6e-09 to=7e-08
meas tran sbl_vpwr integ sbl_vpwr_power from=6e-09 to=7e-08
meas tran buf integ buf_power from=4e-09 to=6.8e-08
meas tran lbuf integ lbuf_power from=4e-09 to=6.8e-08
meas tran latch integ latch_power from=4e-09 to=6.8e-08
meas tran clock integ clock_power from=4e-09 to=6.8e-08

write compare.raw v(by) v(lq) v(buf_vpwr) i(vbuf_vpwr)

echo "compare window sbl from 6e-09 to 7e-08 cycles 32"
echo "compare window kit from 4e-09 to 6.8e-08 cycles 32"
let sbl_supplied_fj = sbl_supplied / 32 * 1e15
let sbl_returned_fj = sbl_returned / 32 * 1e15
let sbl_vcc_fj = sbl_vcc / 32 * 1e15
let sbl_vpwr_fj = sbl_vpwr / 32 * 1e15
let sbl_net_fj = sbl_supplied_fj - sbl_returned_fj + sbl_vcc_fj + sbl_vpwr_fj
let buf2_fj = buf / 32 * 1e15
let latched_buf2_fj = lbuf / 32 * 1e15
let latched_dlxtp1_fj = latch / 32 * 1e15
let latched_clock_fj = clock / 32 * 1e15
let latched_fj = latched_buf2_fj + latched_dlxtp1_fj + latched_clock_fj
echo "sbl_supplied_fj = $&sbl_supplied_fj"
echo "sbl_returned_fj = $&sbl_returned_fj"
echo "sbl_vcc_fj = $&sbl_vcc_fj"
echo "sbl_vpwr_fj = $&sbl_vpwr_fj"
echo "sbl_net_fj = $&sbl_net_fj"
echo "buf2_fj = $&buf2_fj"
echo "latched_buf2_fj = $&latched_buf2_fj"
echo "latched_dlxtp1_fj = $&latched_dlxtp1_fj"
echo "latched_clock_fj = $&latched_clock_fj"
echo "latched_fj = $&latched_fj"

* first over buf_2 alone, then over buf_2 with dlxtp_1 and its clock
let energy_ratio = sbl_net_fj / buf2_fj
echo "energy_ratio = $&energy_ratio"
let energy_ratio = sbl_net_fj / latched_fj
echo "energy_ratio = $&energy_ratio"
.endc
.end
