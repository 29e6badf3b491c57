* power-clock cascade with the block's largest rail load of each cell added to each of its rails
* written by bench/cascade_deck.tcl from bench/cascade_cells.tcl
.include $ROOT/build/block/cap/cascade_load.param
.include $ROOT/bench/cascade_body.sp

* sbl_buf_x2
vsbl_buf_x2_vcc vcc sbl_buf_x2_vcc 0
xsbl_buf_x2 sbl_buf_x2_a sbl_buf_x2_a_n sbl_buf_x2_pc sbl_buf_x2_pcb sbl_buf_x2_pc pc vcc vpwr
+ sbl_buf_x2_vcc vpwr sbl_buf_x2_y sbl_buf_x2_y_n cascade_sbl_buf_x2 load={extra_sbl_buf_x2}
.csparam extra_sbl_buf_x2_ff = {extra_sbl_buf_x2 * 1e15}

* sbl_buf_x2_pcb
vsbl_buf_x2_pcb_vcc vcc sbl_buf_x2_pcb_vcc 0
xsbl_buf_x2_pcb sbl_buf_x2_pcb_a sbl_buf_x2_pcb_a_n sbl_buf_x2_pcb_pc sbl_buf_x2_pcb_pcb
+ sbl_buf_x2_pcb_pcb pc_b vcc vpwr sbl_buf_x2_pcb_vcc vpwr sbl_buf_x2_pcb_y sbl_buf_x2_pcb_y_n
+ cascade_sbl_buf_x2_pcb load={extra_sbl_buf_x2_pcb}
.csparam extra_sbl_buf_x2_pcb_ff = {extra_sbl_buf_x2_pcb * 1e15}

* sbl_and2_x1
vsbl_and2_x1_vcc vcc sbl_and2_x1_vcc 0
xsbl_and2_x1 sbl_and2_x1_a sbl_and2_x1_a_n sbl_and2_x1_b sbl_and2_x1_b_n sbl_and2_x1_pc
+ sbl_and2_x1_pcb sbl_and2_x1_pc pc vcc vpwr sbl_and2_x1_vcc vpwr sbl_and2_x1_y sbl_and2_x1_y_n
+ cascade_sbl_and2_x1 load={extra_sbl_and2_x1}
.csparam extra_sbl_and2_x1_ff = {extra_sbl_and2_x1 * 1e15}

* sbl_and2_x1_pcb
vsbl_and2_x1_pcb_vcc vcc sbl_and2_x1_pcb_vcc 0
xsbl_and2_x1_pcb sbl_and2_x1_pcb_a sbl_and2_x1_pcb_a_n sbl_and2_x1_pcb_b sbl_and2_x1_pcb_b_n
+ sbl_and2_x1_pcb_pc sbl_and2_x1_pcb_pcb sbl_and2_x1_pcb_pcb pc_b vcc vpwr sbl_and2_x1_pcb_vcc vpwr
+ sbl_and2_x1_pcb_y sbl_and2_x1_pcb_y_n cascade_sbl_and2_x1_pcb load={extra_sbl_and2_x1_pcb}
.csparam extra_sbl_and2_x1_pcb_ff = {extra_sbl_and2_x1_pcb * 1e15}

* sbl_xor2_x1
vsbl_xor2_x1_vcc vcc sbl_xor2_x1_vcc 0
xsbl_xor2_x1 sbl_xor2_x1_a sbl_xor2_x1_a_n sbl_xor2_x1_b sbl_xor2_x1_b_n sbl_xor2_x1_pc
+ sbl_xor2_x1_pcb sbl_xor2_x1_pc pc vcc vpwr sbl_xor2_x1_vcc vpwr sbl_xor2_x1_y sbl_xor2_x1_y_n
+ cascade_sbl_xor2_x1 load={extra_sbl_xor2_x1}
.csparam extra_sbl_xor2_x1_ff = {extra_sbl_xor2_x1 * 1e15}

* sbl_xor2_x1_pcb
vsbl_xor2_x1_pcb_vcc vcc sbl_xor2_x1_pcb_vcc 0
xsbl_xor2_x1_pcb sbl_xor2_x1_pcb_a sbl_xor2_x1_pcb_a_n sbl_xor2_x1_pcb_b sbl_xor2_x1_pcb_b_n
+ sbl_xor2_x1_pcb_pc sbl_xor2_x1_pcb_pcb sbl_xor2_x1_pcb_pcb pc_b vcc vpwr sbl_xor2_x1_pcb_vcc vpwr
+ sbl_xor2_x1_pcb_y sbl_xor2_x1_pcb_y_n cascade_sbl_xor2_x1_pcb load={extra_sbl_xor2_x1_pcb}
.csparam extra_sbl_xor2_x1_pcb_ff = {extra_sbl_xor2_x1_pcb * 1e15}


* the step is capped at 10p; at half and twice the cap no swing of the buffer
* pair moved by more than 0.0002 (doc/benches.rst)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 40n 0 10p

* sbl_buf_x2
wrdata cascade_sbl_buf_x2.dat v(pc) v(pc_b) v(sbl_buf_x2_data_a) v(xsbl_buf_x2.d_a)
+ v(xsbl_buf_x2.d_a_n) v(sbl_buf_x2_y) v(sbl_buf_x2_y_n) v(xsbl_buf_x2.f1) v(xsbl_buf_x2.f1_n)
+ v(xsbl_buf_x2.f2) v(xsbl_buf_x2.f2_n) v(sbl_buf_x2_vcc)
echo "extra_load_sbl_buf_x2_ff = $&extra_sbl_buf_x2_ff"

* sbl_buf_x2_pcb
wrdata cascade_sbl_buf_x2_pcb.dat v(pc) v(pc_b) v(sbl_buf_x2_pcb_data_a) v(xsbl_buf_x2_pcb.d_a)
+ v(xsbl_buf_x2_pcb.d_a_n) v(sbl_buf_x2_pcb_y) v(sbl_buf_x2_pcb_y_n) v(xsbl_buf_x2_pcb.f1)
+ v(xsbl_buf_x2_pcb.f1_n) v(xsbl_buf_x2_pcb.f2) v(xsbl_buf_x2_pcb.f2_n) v(sbl_buf_x2_pcb_vcc)
echo "extra_load_sbl_buf_x2_pcb_ff = $&extra_sbl_buf_x2_pcb_ff"

* sbl_and2_x1
wrdata cascade_sbl_and2_x1.dat v(pc) v(pc_b) v(sbl_and2_x1_data_a) v(sbl_and2_x1_data_b)
+ v(xsbl_and2_x1.d_a) v(xsbl_and2_x1.d_a_n) v(xsbl_and2_x1.d_b) v(xsbl_and2_x1.d_b_n)
+ v(sbl_and2_x1_y) v(sbl_and2_x1_y_n) v(xsbl_and2_x1.f1) v(xsbl_and2_x1.f1_n) v(xsbl_and2_x1.f2)
+ v(xsbl_and2_x1.f2_n) v(sbl_and2_x1_vcc)
echo "extra_load_sbl_and2_x1_ff = $&extra_sbl_and2_x1_ff"

* sbl_and2_x1_pcb
wrdata cascade_sbl_and2_x1_pcb.dat v(pc) v(pc_b) v(sbl_and2_x1_pcb_data_a) v(sbl_and2_x1_pcb_data_b)
+ v(xsbl_and2_x1_pcb.d_a) v(xsbl_and2_x1_pcb.d_a_n) v(xsbl_and2_x1_pcb.d_b) v(xsbl_and2_x1_pcb.d_b_n)
+ v(sbl_and2_x1_pcb_y) v(sbl_and2_x1_pcb_y_n) v(xsbl_and2_x1_pcb.f1) v(xsbl_and2_x1_pcb.f1_n)
+ v(xsbl_and2_x1_pcb.f2) v(xsbl_and2_x1_pcb.f2_n) v(sbl_and2_x1_pcb_vcc)
echo "extra_load_sbl_and2_x1_pcb_ff = $&extra_sbl_and2_x1_pcb_ff"

* sbl_xor2_x1
wrdata cascade_sbl_xor2_x1.dat v(pc) v(pc_b) v(sbl_xor2_x1_data_a) v(sbl_xor2_x1_data_b)
+ v(xsbl_xor2_x1.d_a) v(xsbl_xor2_x1.d_a_n) v(xsbl_xor2_x1.d_b) v(xsbl_xor2_x1.d_b_n)
+ v(sbl_xor2_x1_y) v(sbl_xor2_x1_y_n) v(xsbl_xor2_x1.f1) v(xsbl_xor2_x1.f1_n) v(xsbl_xor2_x1.f2)
+ v(xsbl_xor2_x1.f2_n) v(sbl_xor2_x1_vcc)
echo "extra_load_sbl_xor2_x1_ff = $&extra_sbl_xor2_x1_ff"

* sbl_xor2_x1_pcb
wrdata cascade_sbl_xor2_x1_pcb.dat v(pc) v(pc_b) v(sbl_xor2_x1_pcb_data_a) v(sbl_xor2_x1_pcb_data_b)
+ v(xsbl_xor2_x1_pcb.d_a) v(xsbl_xor2_x1_pcb.d_a_n) v(xsbl_xor2_x1_pcb.d_b) v(xsbl_xor2_x1_pcb.d_b_n)
+ v(sbl_xor2_x1_pcb_y) v(sbl_xor2_x1_pcb_y_n) v(xsbl_xor2_x1_pcb.f1) v(xsbl_xor2_x1_pcb.f1_n)
+ v(xsbl_xor2_x1_pcb.f2) v(xsbl_xor2_x1_pcb.f2_n) v(sbl_xor2_x1_pcb_vcc)
echo "extra_load_sbl_xor2_x1_pcb_ff = $&extra_sbl_xor2_x1_pcb_ff"

.endc
.end
