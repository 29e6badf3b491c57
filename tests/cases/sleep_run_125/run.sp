* run at tt, 1.8 V, 125 C
.include sky130A/libs.tech/combined/corners/tt.spice
.temp 125
.param vdd=1.8
.param vcc=0.5
.include cells.spice
.end
