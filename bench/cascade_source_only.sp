* power-clock cascade with the sleep headers of both cells under test fed from a 0.5 V supply that can only source
.param extra = 0
* the supply is a regulator of 1 S that sources current while its output is
* below vcc and never sinks, so charge that the cells return to VCC stays there
bsupply 0 vcc_supply i = {max(vcc - v(vcc_supply), 0)}
rsupply_leak vcc_supply 0 1g
xbuf_header vcc_supply vpwr buf_vcc 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtwin_header vcc_supply vpwr twin_vcc 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.include $ROOT/bench/cascade_body.sp
.meas tran vcc_mean_v avg v(vcc_supply) from=6n to=38n
.meas tran vcc_peak_v max v(vcc_supply) from=6n to=38n
.meas tran vcc_least_v min v(vcc_supply) from=6n to=38n
.end
