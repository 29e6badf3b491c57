* a cascade deck that sets its extra load twice
.param extra = 0
vbuf_vcc vcc buf_vcc 0
.param extra = 0
vtwin_vcc vcc twin_vcc 0
.include $ROOT/bench/cascade_body.sp
.end
