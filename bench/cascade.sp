* power-clock cascade of sbl_buf_x2 and sbl_buf_x2_pcb at the bench load
.param extra = 0
vbuf_vcc vcc buf_vcc 0
vtwin_vcc vcc twin_vcc 0
.include $ROOT/bench/cascade_body.sp
.end
