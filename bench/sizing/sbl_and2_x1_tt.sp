* sbl_and2_x1 sizing cascade at tt, 1.80 V, 27 C
* ngspice -b bench/sizing/sbl_and2_x1_tt.sp, from the project's root
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd = 1.80
.param wl = 0.42 wbp = 1.00 wbn = 0.42
.include bench/sizing/sbl_and2_x1_cascade.sp
.end
