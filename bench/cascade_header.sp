* power-clock cascade with the VCC pin of each cell under test fed through the sleep header
.param extra = 0
xbuf_header vcc vpwr buf_vcc 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtwin_header vcc vpwr twin_vcc 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.include $ROOT/bench/cascade_body.sp
.end
