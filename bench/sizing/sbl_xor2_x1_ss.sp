* sizing cascade of sbl_xor2_x1 at ss, 1.62 V, -40 C; ngspice -b from the project root
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.param vdd = 1.62
.temp -40
.include bench/sizing/sbl_xor2_x1_body.sp
.end
