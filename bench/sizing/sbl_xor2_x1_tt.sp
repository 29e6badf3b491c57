* sizing cascade of sbl_xor2_x1 at tt, 1.80 V, 27 C; ngspice -b from the project root
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd = 1.80
.temp 27
.include bench/sizing/sbl_xor2_x1_body.sp
.end
