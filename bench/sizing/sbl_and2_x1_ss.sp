* sbl_and2_x1 sizing cascade at ss, 1.62 V, -40 C
* ngspice -b bench/sizing/sbl_and2_x1_ss.sp, from the project's root
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp -40
.param vdd = 1.62
.param wl = 0.42 wbp = 1.00 wbn = 0.42
.include bench/sizing/sbl_and2_x1_cascade.sp
.end
