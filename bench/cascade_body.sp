* cascades of sbl_buf_x2 and sbl_buf_x2_pcb; the deck that includes this
* sets extra and connects buf_vcc and twin_vcc

* power-clock, 500 MHz from 0 to vdd, PC_B 180 degrees behind PC
vpc pc 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 -90)
vpcb pc_b 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 90)
vvpwr vpwr 0 {vdd}
vvcc vcc 0 {vcc}

* data: start-up 1 0, then 0011101001101110, a bit a cycle; each bit
* changes while the phase that multiplies it is at 0 V
vdata data 0 pwl(0 1 1.99n 1 2.01n 0 7.99n 0 8.01n 1 13.99n 1 14.01n 0 15.99n 0 16.01n 1
+ 17.99n 1 18.01n 0 21.99n 0 22.01n 1 25.99n 1 26.01n 0 27.99n 0 28.01n 1 33.99n 1 34.01n 0)
vdata_b data_b 0 pwl(0 1 1.99n 1 2.01n 0 7.99n 0 8.01n 1 13.99n 1 14.01n 0 15.99n 0 16.01n 1
+ 17.99n 1 18.01n 0 21.99n 0 22.01n 1 25.99n 1 26.01n 0 27.99n 0 28.01n 1 33.99n 1 34.01n 0) td=1n

* sbl_buf_x2 on PC; driver and fanouts are its twin on PC_B
bbuf_a buf_a 0 v = v(pc) * v(data)
bbuf_an buf_an 0 v = v(pc) * (1 - v(data))
rbuf_pc pc buf_pc 50
rbuf_pcb pc_b buf_pcb 50
xbuf_driver buf_a buf_an buf_d buf_dn buf_pc buf_pcb vcc 0 vpwr sbl_buf_x2_pcb
cbuf_d buf_d 0 2f
cbuf_dn buf_dn 0 2f
xbuf_cut buf_d buf_dn buf_y buf_yn buf_pc buf_pcb buf_vcc 0 vpwr sbl_buf_x2
cbuf_y buf_y 0 2f
cbuf_yn buf_yn 0 2f
cbuf_extra_y buf_y 0 {extra}
cbuf_extra_yn buf_yn 0 {extra}
xbuf_fanout1 buf_y buf_yn buf_f1 buf_f1n buf_pc buf_pcb vcc 0 vpwr sbl_buf_x2_pcb
cbuf_f1 buf_f1 0 2f
cbuf_f1n buf_f1n 0 2f
xbuf_fanout2 buf_y buf_yn buf_f2 buf_f2n buf_pc buf_pcb vcc 0 vpwr sbl_buf_x2_pcb
cbuf_f2 buf_f2 0 2f
cbuf_f2n buf_f2n 0 2f

* sbl_buf_x2_pcb on PC_B; driver and fanouts are sbl_buf_x2 on PC
btwin_a twin_a 0 v = v(pc_b) * v(data_b)
btwin_an twin_an 0 v = v(pc_b) * (1 - v(data_b))
rtwin_pc pc twin_pc 50
rtwin_pcb pc_b twin_pcb 50
xtwin_driver twin_a twin_an twin_d twin_dn twin_pc twin_pcb vcc 0 vpwr sbl_buf_x2
ctwin_d twin_d 0 2f
ctwin_dn twin_dn 0 2f
xtwin_cut twin_d twin_dn twin_y twin_yn twin_pc twin_pcb twin_vcc 0 vpwr sbl_buf_x2_pcb
ctwin_y twin_y 0 2f
ctwin_yn twin_yn 0 2f
ctwin_extra_y twin_y 0 {extra}
ctwin_extra_yn twin_yn 0 {extra}
xtwin_fanout1 twin_y twin_yn twin_f1 twin_f1n twin_pc twin_pcb vcc 0 vpwr sbl_buf_x2
ctwin_f1 twin_f1 0 2f
ctwin_f1n twin_f1n 0 2f
xtwin_fanout2 twin_y twin_yn twin_f2 twin_f2n twin_pc twin_pcb vcc 0 vpwr sbl_buf_x2
ctwin_f2 twin_f2 0 2f
ctwin_f2n twin_f2n 0 2f

.csparam extra_ff = {extra * 1e15}

* the step is capped at 10 ps; at 5 and 20 ps no swing moved by more than
* 0.0002 (doc/benches.rst)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 39n 0 10p
wrdata cascade.dat v(pc) v(pc_b) v(data) v(data_b) v(buf_y) v(buf_yn) v(twin_y) v(twin_yn) v(buf_vcc) v(twin_vcc)
echo "extra_load_ff = $&extra_ff"
.endc
