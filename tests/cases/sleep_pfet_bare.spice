* a pfet without diffusion geometry
.subckt bare Y PC VPWR
X0 PC 0 Y VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends bare
