* run at tt, 1.8 V
.include sky130A/libs.tech/combined/corners/tt.spice
.param vdd=1.8
.param vcc=0.5
.end
