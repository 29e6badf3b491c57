* a cascade deck whose extra load is not on a line of its own
.param extra = 0 other = 1
vbuf_vcc vcc buf_vcc 0
vtwin_vcc vcc twin_vcc 0
.include $ROOT/bench/cascade_body.sp
.end
