* power-clock cascade with the block's largest rail load added to each rail of the cells under test
.include $ROOT/build/block/cap/cascade_load.param
vbuf_vcc vcc buf_vcc 0
vtwin_vcc vcc twin_vcc 0
.include $ROOT/bench/cascade_body.sp
.end
