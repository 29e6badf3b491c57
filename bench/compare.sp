* energy per cycle of sky130_fd_sc_hd buf_2, and2_1 and xor2_1, alone and with dlxtp_1, beside sbl_buf_x2, sbl_and2_x1 and sbl_xor2_x1
.param vdd=1.8 vcc=0.5 freq=500meg
.param period={1/freq} data_edge=10p
.include energy_cascade.sp
.include compare_kit.sp
.include $ROOT/build/compare/compare_plain.sp
.include compare_data.sp

* 36 cycles: two start-up bits, 32 random bits, and the SBL cells one cycle
* later. the step stays at 10 ps up to 500 MHz and at 200 a cycle above,
* since a longer one leaves the kit cells' current spikes too coarse for the
* energy integrals
.csparam step={min(10p, period/200)}
.csparam stop={36*period}
.csparam sbl_from={3*period}
.csparam sbl_to={35*period}
.csparam kit_from={2*period}
.csparam kit_to={34*period}
.csparam compare_freq={freq}

* shared power-clock and supplies
vpc pcs 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
vpcb pcbs 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)
vvpwr vpwr 0 {vdd}
vvcc vcc 0 {vcc}

* dual-rail data for the SBL drivers, valid while PC is high
bda da 0 v = v(pcs) * v(bit)
bdan dan 0 v = v(pcs) * (1 - v(bit))
bdb db 0 v = v(pcs) * v(bit_b)
bdbn dbn 0 v = v(pcs) * (1 - v(bit_b))

* each SBL cell under test on its own PC, VCC and VPWR sources
vsbl_buf_pc sbl_buf_pcs 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
rsbl_buf_pc sbl_buf_pcs sbl_buf_pc 50
vsbl_buf_vcc sbl_buf_vcc 0 {vcc}
vsbl_buf_vpwr sbl_buf_vpwr 0 {vdd}
xsbl_buf da dan sbl_buf_pc pcs pcbs vcc vpwr sbl_buf_vcc sbl_buf_vpwr energy_cascade_sbl_buf_x2

vsbl_and2_pc sbl_and2_pcs 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
rsbl_and2_pc sbl_and2_pcs sbl_and2_pc 50
vsbl_and2_vcc sbl_and2_vcc 0 {vcc}
vsbl_and2_vpwr sbl_and2_vpwr 0 {vdd}
xsbl_and2 da dan db dbn sbl_and2_pc pcs pcbs vcc vpwr sbl_and2_vcc sbl_and2_vpwr energy_cascade_sbl_and2_x1

vsbl_xor2_pc sbl_xor2_pcs 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
rsbl_xor2_pc sbl_xor2_pcs sbl_xor2_pc 50
vsbl_xor2_vcc sbl_xor2_vcc 0 {vcc}
vsbl_xor2_vpwr sbl_xor2_vpwr 0 {vdd}
xsbl_xor2 da dan db dbn sbl_xor2_pc pcs pcbs vcc vpwr sbl_xor2_vcc sbl_xor2_vpwr energy_cascade_sbl_xor2_x1

* static data at vdd, and GATE high in the middle half of each cycle
ekit_a kit_a 0 bit 0 {vdd}
ekit_b kit_b 0 bit_b 0 {vdd}
vgate gate_in 0 pulse(0 {vdd} {period/4-10p} 20p 20p {period/2-20p} {period})

* each kit cell under test, its latch and the latch's clock buffer on own VPWR sources
vbuf_kit_cut buf_kit_cut 0 {vdd}
vbuf_kit_lcut buf_kit_lcut 0 {vdd}
vbuf_kit_latch buf_kit_latch 0 {vdd}
vbuf_kit_clock buf_kit_clock 0 {vdd}
xbuf_kit kit_a gate_in vpwr buf_kit_cut buf_kit_lcut buf_kit_latch buf_kit_clock compare_buf_kit

vbuf_plain_cut buf_plain_cut 0 {vdd}
vbuf_plain_lcut buf_plain_lcut 0 {vdd}
vbuf_plain_latch buf_plain_latch 0 {vdd}
vbuf_plain_clock buf_plain_clock 0 {vdd}
xbuf_plain kit_a gate_in vpwr buf_plain_cut buf_plain_lcut buf_plain_latch buf_plain_clock compare_buf_plain

vand2_kit_cut and2_kit_cut 0 {vdd}
vand2_kit_lcut and2_kit_lcut 0 {vdd}
vand2_kit_latch and2_kit_latch 0 {vdd}
vand2_kit_clock and2_kit_clock 0 {vdd}
xand2_kit kit_a kit_b gate_in vpwr and2_kit_cut and2_kit_lcut and2_kit_latch and2_kit_clock compare_and2_kit

vand2_plain_cut and2_plain_cut 0 {vdd}
vand2_plain_lcut and2_plain_lcut 0 {vdd}
vand2_plain_latch and2_plain_latch 0 {vdd}
vand2_plain_clock and2_plain_clock 0 {vdd}
xand2_plain kit_a kit_b gate_in vpwr and2_plain_cut and2_plain_lcut and2_plain_latch and2_plain_clock compare_and2_plain

vxor2_kit_cut xor2_kit_cut 0 {vdd}
vxor2_kit_lcut xor2_kit_lcut 0 {vdd}
vxor2_kit_latch xor2_kit_latch 0 {vdd}
vxor2_kit_clock xor2_kit_clock 0 {vdd}
xxor2_kit kit_a kit_b gate_in vpwr xor2_kit_cut xor2_kit_lcut xor2_kit_latch xor2_kit_clock compare_xor2_kit

vxor2_plain_cut xor2_plain_cut 0 {vdd}
vxor2_plain_lcut xor2_plain_lcut 0 {vdd}
vxor2_plain_latch xor2_plain_latch 0 {vdd}
vxor2_plain_clock xor2_plain_clock 0 {vdd}
xxor2_plain kit_a kit_b gate_in vpwr xor2_plain_cut xor2_plain_lcut xor2_plain_latch xor2_plain_clock compare_xor2_plain

.control
set num_threads=1
set filetype=ascii
tran $&step $&stop 0 $&step

* SBL sources: the PC power split by sign, VCC and VPWR whole
let buf_sbl_power = -v(sbl_buf_pcs) * i(vsbl_buf_pc)
let buf_sbl_outward = buf_sbl_power * (buf_sbl_power gt 0)
let buf_sbl_inward = -buf_sbl_power * (buf_sbl_power lt 0)
let buf_sbl_vcc_power = -v(sbl_buf_vcc) * i(vsbl_buf_vcc)
let buf_sbl_vpwr_power = -v(sbl_buf_vpwr) * i(vsbl_buf_vpwr)
meas tran buf_sbl_supplied_energy integ buf_sbl_outward from=$&sbl_from to=$&sbl_to
meas tran buf_sbl_returned_energy integ buf_sbl_inward from=$&sbl_from to=$&sbl_to
meas tran buf_sbl_vcc_energy integ buf_sbl_vcc_power from=$&sbl_from to=$&sbl_to
meas tran buf_sbl_vpwr_energy integ buf_sbl_vpwr_power from=$&sbl_from to=$&sbl_to

let and2_sbl_power = -v(sbl_and2_pcs) * i(vsbl_and2_pc)
let and2_sbl_outward = and2_sbl_power * (and2_sbl_power gt 0)
let and2_sbl_inward = -and2_sbl_power * (and2_sbl_power lt 0)
let and2_sbl_vcc_power = -v(sbl_and2_vcc) * i(vsbl_and2_vcc)
let and2_sbl_vpwr_power = -v(sbl_and2_vpwr) * i(vsbl_and2_vpwr)
meas tran and2_sbl_supplied_energy integ and2_sbl_outward from=$&sbl_from to=$&sbl_to
meas tran and2_sbl_returned_energy integ and2_sbl_inward from=$&sbl_from to=$&sbl_to
meas tran and2_sbl_vcc_energy integ and2_sbl_vcc_power from=$&sbl_from to=$&sbl_to
meas tran and2_sbl_vpwr_energy integ and2_sbl_vpwr_power from=$&sbl_from to=$&sbl_to

let xor2_sbl_power = -v(sbl_xor2_pcs) * i(vsbl_xor2_pc)
let xor2_sbl_outward = xor2_sbl_power * (xor2_sbl_power gt 0)
let xor2_sbl_inward = -xor2_sbl_power * (xor2_sbl_power lt 0)
let xor2_sbl_vcc_power = -v(sbl_xor2_vcc) * i(vsbl_xor2_vcc)
let xor2_sbl_vpwr_power = -v(sbl_xor2_vpwr) * i(vsbl_xor2_vpwr)
meas tran xor2_sbl_supplied_energy integ xor2_sbl_outward from=$&sbl_from to=$&sbl_to
meas tran xor2_sbl_returned_energy integ xor2_sbl_inward from=$&sbl_from to=$&sbl_to
meas tran xor2_sbl_vcc_energy integ xor2_sbl_vcc_power from=$&sbl_from to=$&sbl_to
meas tran xor2_sbl_vpwr_energy integ xor2_sbl_vpwr_power from=$&sbl_from to=$&sbl_to

* kit sources
let buf_kit_cut_power = -v(buf_kit_cut) * i(vbuf_kit_cut)
let buf_kit_lcut_power = -v(buf_kit_lcut) * i(vbuf_kit_lcut)
let buf_kit_latch_power = -v(buf_kit_latch) * i(vbuf_kit_latch)
let buf_kit_clock_power = -v(buf_kit_clock) * i(vbuf_kit_clock)
meas tran buf_kit_cut_energy integ buf_kit_cut_power from=$&kit_from to=$&kit_to
meas tran buf_kit_lcut_energy integ buf_kit_lcut_power from=$&kit_from to=$&kit_to
meas tran buf_kit_latch_energy integ buf_kit_latch_power from=$&kit_from to=$&kit_to
meas tran buf_kit_clock_energy integ buf_kit_clock_power from=$&kit_from to=$&kit_to

let buf_plain_cut_power = -v(buf_plain_cut) * i(vbuf_plain_cut)
let buf_plain_lcut_power = -v(buf_plain_lcut) * i(vbuf_plain_lcut)
let buf_plain_latch_power = -v(buf_plain_latch) * i(vbuf_plain_latch)
let buf_plain_clock_power = -v(buf_plain_clock) * i(vbuf_plain_clock)
meas tran buf_plain_cut_energy integ buf_plain_cut_power from=$&kit_from to=$&kit_to
meas tran buf_plain_lcut_energy integ buf_plain_lcut_power from=$&kit_from to=$&kit_to
meas tran buf_plain_latch_energy integ buf_plain_latch_power from=$&kit_from to=$&kit_to
meas tran buf_plain_clock_energy integ buf_plain_clock_power from=$&kit_from to=$&kit_to

let and2_kit_cut_power = -v(and2_kit_cut) * i(vand2_kit_cut)
let and2_kit_lcut_power = -v(and2_kit_lcut) * i(vand2_kit_lcut)
let and2_kit_latch_power = -v(and2_kit_latch) * i(vand2_kit_latch)
let and2_kit_clock_power = -v(and2_kit_clock) * i(vand2_kit_clock)
meas tran and2_kit_cut_energy integ and2_kit_cut_power from=$&kit_from to=$&kit_to
meas tran and2_kit_lcut_energy integ and2_kit_lcut_power from=$&kit_from to=$&kit_to
meas tran and2_kit_latch_energy integ and2_kit_latch_power from=$&kit_from to=$&kit_to
meas tran and2_kit_clock_energy integ and2_kit_clock_power from=$&kit_from to=$&kit_to

let and2_plain_cut_power = -v(and2_plain_cut) * i(vand2_plain_cut)
let and2_plain_lcut_power = -v(and2_plain_lcut) * i(vand2_plain_lcut)
let and2_plain_latch_power = -v(and2_plain_latch) * i(vand2_plain_latch)
let and2_plain_clock_power = -v(and2_plain_clock) * i(vand2_plain_clock)
meas tran and2_plain_cut_energy integ and2_plain_cut_power from=$&kit_from to=$&kit_to
meas tran and2_plain_lcut_energy integ and2_plain_lcut_power from=$&kit_from to=$&kit_to
meas tran and2_plain_latch_energy integ and2_plain_latch_power from=$&kit_from to=$&kit_to
meas tran and2_plain_clock_energy integ and2_plain_clock_power from=$&kit_from to=$&kit_to

let xor2_kit_cut_power = -v(xor2_kit_cut) * i(vxor2_kit_cut)
let xor2_kit_lcut_power = -v(xor2_kit_lcut) * i(vxor2_kit_lcut)
let xor2_kit_latch_power = -v(xor2_kit_latch) * i(vxor2_kit_latch)
let xor2_kit_clock_power = -v(xor2_kit_clock) * i(vxor2_kit_clock)
meas tran xor2_kit_cut_energy integ xor2_kit_cut_power from=$&kit_from to=$&kit_to
meas tran xor2_kit_lcut_energy integ xor2_kit_lcut_power from=$&kit_from to=$&kit_to
meas tran xor2_kit_latch_energy integ xor2_kit_latch_power from=$&kit_from to=$&kit_to
meas tran xor2_kit_clock_energy integ xor2_kit_clock_power from=$&kit_from to=$&kit_to

let xor2_plain_cut_power = -v(xor2_plain_cut) * i(vxor2_plain_cut)
let xor2_plain_lcut_power = -v(xor2_plain_lcut) * i(vxor2_plain_lcut)
let xor2_plain_latch_power = -v(xor2_plain_latch) * i(vxor2_plain_latch)
let xor2_plain_clock_power = -v(xor2_plain_clock) * i(vxor2_plain_clock)
meas tran xor2_plain_cut_energy integ xor2_plain_cut_power from=$&kit_from to=$&kit_to
meas tran xor2_plain_lcut_energy integ xor2_plain_lcut_power from=$&kit_from to=$&kit_to
meas tran xor2_plain_latch_energy integ xor2_plain_latch_power from=$&kit_from to=$&kit_to
meas tran xor2_plain_clock_energy integ xor2_plain_clock_power from=$&kit_from to=$&kit_to

* data, the SBL rails, and the outputs and supplies of the kit cells alone, for the post
write compare.raw v(pcs) v(bit) v(bit_b)
+ v(xsbl_buf.y) v(xsbl_buf.y_n) v(xsbl_and2.y) v(xsbl_and2.y_n)
+ v(xsbl_xor2.y) v(xsbl_xor2.y_n)
+ v(xbuf_kit.y) v(xand2_kit.y) v(xxor2_kit.y) v(xbuf_plain.y) v(xand2_plain.y) v(xxor2_plain.y)
+ v(buf_kit_cut) i(vbuf_kit_cut) v(and2_kit_cut) i(vand2_kit_cut) v(xor2_kit_cut) i(vxor2_kit_cut)

echo "compare frequency $&compare_freq"
echo "compare window sbl from $&sbl_from to $&sbl_to cycles 32"
echo "compare window kit from $&kit_from to $&kit_to cycles 32"

* energy per cycle in fJ
let buf_sbl_supplied_fj = buf_sbl_supplied_energy / 32 * 1e15
let buf_sbl_returned_fj = buf_sbl_returned_energy / 32 * 1e15
let buf_sbl_returned_share = buf_sbl_returned_energy / buf_sbl_supplied_energy
let buf_sbl_vcc_fj = buf_sbl_vcc_energy / 32 * 1e15
let buf_sbl_vpwr_fj = buf_sbl_vpwr_energy / 32 * 1e15
let buf_sbl_net_fj = buf_sbl_supplied_fj - buf_sbl_returned_fj + buf_sbl_vcc_fj + buf_sbl_vpwr_fj
echo "buf_sbl_supplied_fj = $&buf_sbl_supplied_fj"
echo "buf_sbl_returned_fj = $&buf_sbl_returned_fj"
echo "buf_sbl_returned_share = $&buf_sbl_returned_share"
echo "buf_sbl_vcc_fj = $&buf_sbl_vcc_fj"
echo "buf_sbl_vpwr_fj = $&buf_sbl_vpwr_fj"
echo "buf_sbl_net_fj = $&buf_sbl_net_fj"

let and2_sbl_supplied_fj = and2_sbl_supplied_energy / 32 * 1e15
let and2_sbl_returned_fj = and2_sbl_returned_energy / 32 * 1e15
let and2_sbl_returned_share = and2_sbl_returned_energy / and2_sbl_supplied_energy
let and2_sbl_vcc_fj = and2_sbl_vcc_energy / 32 * 1e15
let and2_sbl_vpwr_fj = and2_sbl_vpwr_energy / 32 * 1e15
let and2_sbl_net_fj = and2_sbl_supplied_fj - and2_sbl_returned_fj + and2_sbl_vcc_fj + and2_sbl_vpwr_fj
echo "and2_sbl_supplied_fj = $&and2_sbl_supplied_fj"
echo "and2_sbl_returned_fj = $&and2_sbl_returned_fj"
echo "and2_sbl_returned_share = $&and2_sbl_returned_share"
echo "and2_sbl_vcc_fj = $&and2_sbl_vcc_fj"
echo "and2_sbl_vpwr_fj = $&and2_sbl_vpwr_fj"
echo "and2_sbl_net_fj = $&and2_sbl_net_fj"

let xor2_sbl_supplied_fj = xor2_sbl_supplied_energy / 32 * 1e15
let xor2_sbl_returned_fj = xor2_sbl_returned_energy / 32 * 1e15
let xor2_sbl_returned_share = xor2_sbl_returned_energy / xor2_sbl_supplied_energy
let xor2_sbl_vcc_fj = xor2_sbl_vcc_energy / 32 * 1e15
let xor2_sbl_vpwr_fj = xor2_sbl_vpwr_energy / 32 * 1e15
let xor2_sbl_net_fj = xor2_sbl_supplied_fj - xor2_sbl_returned_fj + xor2_sbl_vcc_fj + xor2_sbl_vpwr_fj
echo "xor2_sbl_supplied_fj = $&xor2_sbl_supplied_fj"
echo "xor2_sbl_returned_fj = $&xor2_sbl_returned_fj"
echo "xor2_sbl_returned_share = $&xor2_sbl_returned_share"
echo "xor2_sbl_vcc_fj = $&xor2_sbl_vcc_fj"
echo "xor2_sbl_vpwr_fj = $&xor2_sbl_vpwr_fj"
echo "xor2_sbl_net_fj = $&xor2_sbl_net_fj"

* a kit cell alone, and its copy with the latch and the latch's clock buffer
let buf_kit_fj = buf_kit_cut_energy / 32 * 1e15
let buf_kit_latched_cut_fj = buf_kit_lcut_energy / 32 * 1e15
let buf_kit_latched_dlxtp1_fj = buf_kit_latch_energy / 32 * 1e15
let buf_kit_latched_clock_fj = buf_kit_clock_energy / 32 * 1e15
let buf_kit_latched_fj = buf_kit_latched_cut_fj + buf_kit_latched_dlxtp1_fj + buf_kit_latched_clock_fj
echo "buf_kit_fj = $&buf_kit_fj"
echo "buf_kit_latched_cut_fj = $&buf_kit_latched_cut_fj"
echo "buf_kit_latched_dlxtp1_fj = $&buf_kit_latched_dlxtp1_fj"
echo "buf_kit_latched_clock_fj = $&buf_kit_latched_clock_fj"
echo "buf_kit_latched_fj = $&buf_kit_latched_fj"

let buf_plain_fj = buf_plain_cut_energy / 32 * 1e15
let buf_plain_latched_cut_fj = buf_plain_lcut_energy / 32 * 1e15
let buf_plain_latched_dlxtp1_fj = buf_plain_latch_energy / 32 * 1e15
let buf_plain_latched_clock_fj = buf_plain_clock_energy / 32 * 1e15
let buf_plain_latched_fj = buf_plain_latched_cut_fj + buf_plain_latched_dlxtp1_fj + buf_plain_latched_clock_fj
echo "buf_plain_fj = $&buf_plain_fj"
echo "buf_plain_latched_cut_fj = $&buf_plain_latched_cut_fj"
echo "buf_plain_latched_dlxtp1_fj = $&buf_plain_latched_dlxtp1_fj"
echo "buf_plain_latched_clock_fj = $&buf_plain_latched_clock_fj"
echo "buf_plain_latched_fj = $&buf_plain_latched_fj"

let and2_kit_fj = and2_kit_cut_energy / 32 * 1e15
let and2_kit_latched_cut_fj = and2_kit_lcut_energy / 32 * 1e15
let and2_kit_latched_dlxtp1_fj = and2_kit_latch_energy / 32 * 1e15
let and2_kit_latched_clock_fj = and2_kit_clock_energy / 32 * 1e15
let and2_kit_latched_fj = and2_kit_latched_cut_fj + and2_kit_latched_dlxtp1_fj + and2_kit_latched_clock_fj
echo "and2_kit_fj = $&and2_kit_fj"
echo "and2_kit_latched_cut_fj = $&and2_kit_latched_cut_fj"
echo "and2_kit_latched_dlxtp1_fj = $&and2_kit_latched_dlxtp1_fj"
echo "and2_kit_latched_clock_fj = $&and2_kit_latched_clock_fj"
echo "and2_kit_latched_fj = $&and2_kit_latched_fj"

let and2_plain_fj = and2_plain_cut_energy / 32 * 1e15
let and2_plain_latched_cut_fj = and2_plain_lcut_energy / 32 * 1e15
let and2_plain_latched_dlxtp1_fj = and2_plain_latch_energy / 32 * 1e15
let and2_plain_latched_clock_fj = and2_plain_clock_energy / 32 * 1e15
let and2_plain_latched_fj = and2_plain_latched_cut_fj + and2_plain_latched_dlxtp1_fj + and2_plain_latched_clock_fj
echo "and2_plain_fj = $&and2_plain_fj"
echo "and2_plain_latched_cut_fj = $&and2_plain_latched_cut_fj"
echo "and2_plain_latched_dlxtp1_fj = $&and2_plain_latched_dlxtp1_fj"
echo "and2_plain_latched_clock_fj = $&and2_plain_latched_clock_fj"
echo "and2_plain_latched_fj = $&and2_plain_latched_fj"

let xor2_kit_fj = xor2_kit_cut_energy / 32 * 1e15
let xor2_kit_latched_cut_fj = xor2_kit_lcut_energy / 32 * 1e15
let xor2_kit_latched_dlxtp1_fj = xor2_kit_latch_energy / 32 * 1e15
let xor2_kit_latched_clock_fj = xor2_kit_clock_energy / 32 * 1e15
let xor2_kit_latched_fj = xor2_kit_latched_cut_fj + xor2_kit_latched_dlxtp1_fj + xor2_kit_latched_clock_fj
echo "xor2_kit_fj = $&xor2_kit_fj"
echo "xor2_kit_latched_cut_fj = $&xor2_kit_latched_cut_fj"
echo "xor2_kit_latched_dlxtp1_fj = $&xor2_kit_latched_dlxtp1_fj"
echo "xor2_kit_latched_clock_fj = $&xor2_kit_latched_clock_fj"
echo "xor2_kit_latched_fj = $&xor2_kit_latched_fj"

let xor2_plain_fj = xor2_plain_cut_energy / 32 * 1e15
let xor2_plain_latched_cut_fj = xor2_plain_lcut_energy / 32 * 1e15
let xor2_plain_latched_dlxtp1_fj = xor2_plain_latch_energy / 32 * 1e15
let xor2_plain_latched_clock_fj = xor2_plain_clock_energy / 32 * 1e15
let xor2_plain_latched_fj = xor2_plain_latched_cut_fj + xor2_plain_latched_dlxtp1_fj + xor2_plain_latched_clock_fj
echo "xor2_plain_fj = $&xor2_plain_fj"
echo "xor2_plain_latched_cut_fj = $&xor2_plain_latched_cut_fj"
echo "xor2_plain_latched_dlxtp1_fj = $&xor2_plain_latched_dlxtp1_fj"
echo "xor2_plain_latched_clock_fj = $&xor2_plain_latched_clock_fj"
echo "xor2_plain_latched_fj = $&xor2_plain_latched_fj"

* SBL over kit, for each pair over the extracted kit cell alone and then with
* dlxtp_1 and its clock; energy_ratio repeats them in that order
let buf_ratio = buf_sbl_net_fj / buf_kit_fj
let buf_latched_ratio = buf_sbl_net_fj / buf_kit_latched_fj
let and2_ratio = and2_sbl_net_fj / and2_kit_fj
let and2_latched_ratio = and2_sbl_net_fj / and2_kit_latched_fj
let xor2_ratio = xor2_sbl_net_fj / xor2_kit_fj
let xor2_latched_ratio = xor2_sbl_net_fj / xor2_kit_latched_fj
echo "buf_ratio = $&buf_ratio"
echo "buf_latched_ratio = $&buf_latched_ratio"
echo "and2_ratio = $&and2_ratio"
echo "and2_latched_ratio = $&and2_latched_ratio"
echo "xor2_ratio = $&xor2_ratio"
echo "xor2_latched_ratio = $&xor2_latched_ratio"
echo "energy_ratio = $&buf_ratio"
echo "energy_ratio = $&buf_latched_ratio"
echo "energy_ratio = $&and2_ratio"
echo "energy_ratio = $&and2_latched_ratio"
echo "energy_ratio = $&xor2_ratio"
echo "energy_ratio = $&xor2_latched_ratio"

* the same over the kit's own netlists
let buf_plain_ratio = buf_sbl_net_fj / buf_plain_fj
let buf_plain_latched_ratio = buf_sbl_net_fj / buf_plain_latched_fj
let and2_plain_ratio = and2_sbl_net_fj / and2_plain_fj
let and2_plain_latched_ratio = and2_sbl_net_fj / and2_plain_latched_fj
let xor2_plain_ratio = xor2_sbl_net_fj / xor2_plain_fj
let xor2_plain_latched_ratio = xor2_sbl_net_fj / xor2_plain_latched_fj
echo "buf_plain_ratio = $&buf_plain_ratio"
echo "buf_plain_latched_ratio = $&buf_plain_latched_ratio"
echo "and2_plain_ratio = $&and2_plain_ratio"
echo "and2_plain_latched_ratio = $&and2_plain_latched_ratio"
echo "xor2_plain_ratio = $&xor2_plain_ratio"
echo "xor2_plain_latched_ratio = $&xor2_plain_latched_ratio"
.endc
.end
