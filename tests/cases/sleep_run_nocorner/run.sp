* run without a corner
.temp 27
.param vdd=1.8
.param vcc=0.5
.end
