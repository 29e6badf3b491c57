* sleep and standby leakage of every cell, PC and PC_B parked at 0 V
* written by bench/sleep_deck.tcl from bench/cascade_cells.tcl and the n-well of each cell's layout

* The extraction draws no n-well to substrate junction and libs.tech/combined
* has no model for it, so each cell gets one here with the DC parameters of the
* kit's sky130_fd_pr__model__parasitic__diode_ps2nw (libs.tech/ngspice). Area
* and perimeter are those of the cell's own n-well as drawn, in um.
.model sbl_nwell_psub d level=3 area=1e12 tlevc=1
+ js=4.21e-18 jsw=4.94e-18 n=1.0791 rs=900 ik=2.08e3
+ bv=16.848 ibv=0.00106 trs=0 eg=1.17 xti=5.2 tref=30

* sleep: VCC pin fed from 0.5 V through the nfet header, gate and body on VGND;
* every input on VGND

vsleep_sbl_buf_x2_vpwr sleep_sbl_buf_x2_vpwr 0 {vdd}
vsleep_sbl_buf_x2_vhdr sleep_sbl_buf_x2_vhdr 0 {vcc}
vsleep_sbl_buf_x2_pc sleep_sbl_buf_x2_pc 0 0
vsleep_sbl_buf_x2_pcb sleep_sbl_buf_x2_pcb 0 0
xsleep_sbl_buf_x2_hdr sleep_sbl_buf_x2_vhdr 0 sleep_sbl_buf_x2_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_buf_x2 0 0 sleep_sbl_buf_x2_y sleep_sbl_buf_x2_y_n sleep_sbl_buf_x2_pc
+ sleep_sbl_buf_x2_pcb sleep_sbl_buf_x2_vcc 0 sleep_sbl_buf_x2_vpwr sbl_buf_x2
dsleep_sbl_buf_x2_nwell 0 sleep_sbl_buf_x2_vpwr sbl_nwell_psub area=7.7988 pj=11.18

vsleep_sbl_buf_x2_pcb_vpwr sleep_sbl_buf_x2_pcb_vpwr 0 {vdd}
vsleep_sbl_buf_x2_pcb_vhdr sleep_sbl_buf_x2_pcb_vhdr 0 {vcc}
vsleep_sbl_buf_x2_pcb_pc sleep_sbl_buf_x2_pcb_pc 0 0
vsleep_sbl_buf_x2_pcb_pcb sleep_sbl_buf_x2_pcb_pcb 0 0
xsleep_sbl_buf_x2_pcb_hdr sleep_sbl_buf_x2_pcb_vhdr 0 sleep_sbl_buf_x2_pcb_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_buf_x2_pcb 0 0 sleep_sbl_buf_x2_pcb_y sleep_sbl_buf_x2_pcb_y_n sleep_sbl_buf_x2_pcb_pc
+ sleep_sbl_buf_x2_pcb_pcb sleep_sbl_buf_x2_pcb_vcc 0 sleep_sbl_buf_x2_pcb_vpwr sbl_buf_x2_pcb
dsleep_sbl_buf_x2_pcb_nwell 0 sleep_sbl_buf_x2_pcb_vpwr sbl_nwell_psub area=7.7988 pj=11.18

vsleep_sbl_and2_x1_vpwr sleep_sbl_and2_x1_vpwr 0 {vdd}
vsleep_sbl_and2_x1_vhdr sleep_sbl_and2_x1_vhdr 0 {vcc}
vsleep_sbl_and2_x1_pc sleep_sbl_and2_x1_pc 0 0
vsleep_sbl_and2_x1_pcb sleep_sbl_and2_x1_pcb 0 0
xsleep_sbl_and2_x1_hdr sleep_sbl_and2_x1_vhdr 0 sleep_sbl_and2_x1_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_and2_x1 0 0 0 0 sleep_sbl_and2_x1_y sleep_sbl_and2_x1_y_n sleep_sbl_and2_x1_pc
+ sleep_sbl_and2_x1_pcb sleep_sbl_and2_x1_vcc 0 sleep_sbl_and2_x1_vpwr sbl_and2_x1
dsleep_sbl_and2_x1_nwell 0 sleep_sbl_and2_x1_vpwr sbl_nwell_psub area=10.476 pj=13.02

vsleep_sbl_and2_x1_pcb_vpwr sleep_sbl_and2_x1_pcb_vpwr 0 {vdd}
vsleep_sbl_and2_x1_pcb_vhdr sleep_sbl_and2_x1_pcb_vhdr 0 {vcc}
vsleep_sbl_and2_x1_pcb_pc sleep_sbl_and2_x1_pcb_pc 0 0
vsleep_sbl_and2_x1_pcb_pcb sleep_sbl_and2_x1_pcb_pcb 0 0
xsleep_sbl_and2_x1_pcb_hdr sleep_sbl_and2_x1_pcb_vhdr 0 sleep_sbl_and2_x1_pcb_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_and2_x1_pcb 0 0 0 0 sleep_sbl_and2_x1_pcb_y sleep_sbl_and2_x1_pcb_y_n
+ sleep_sbl_and2_x1_pcb_pc sleep_sbl_and2_x1_pcb_pcb sleep_sbl_and2_x1_pcb_vcc 0
+ sleep_sbl_and2_x1_pcb_vpwr sbl_and2_x1_pcb
dsleep_sbl_and2_x1_pcb_nwell 0 sleep_sbl_and2_x1_pcb_vpwr sbl_nwell_psub area=10.476 pj=13.02

vsleep_sbl_xor2_x1_vpwr sleep_sbl_xor2_x1_vpwr 0 {vdd}
vsleep_sbl_xor2_x1_vhdr sleep_sbl_xor2_x1_vhdr 0 {vcc}
vsleep_sbl_xor2_x1_pc sleep_sbl_xor2_x1_pc 0 0
vsleep_sbl_xor2_x1_pcb sleep_sbl_xor2_x1_pcb 0 0
xsleep_sbl_xor2_x1_hdr sleep_sbl_xor2_x1_vhdr 0 sleep_sbl_xor2_x1_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_xor2_x1 0 0 0 0 sleep_sbl_xor2_x1_y sleep_sbl_xor2_x1_y_n sleep_sbl_xor2_x1_pc
+ sleep_sbl_xor2_x1_pcb sleep_sbl_xor2_x1_vcc 0 sleep_sbl_xor2_x1_vpwr sbl_xor2_x1
dsleep_sbl_xor2_x1_nwell 0 sleep_sbl_xor2_x1_vpwr sbl_nwell_psub area=14.4918 pj=15.78

vsleep_sbl_xor2_x1_pcb_vpwr sleep_sbl_xor2_x1_pcb_vpwr 0 {vdd}
vsleep_sbl_xor2_x1_pcb_vhdr sleep_sbl_xor2_x1_pcb_vhdr 0 {vcc}
vsleep_sbl_xor2_x1_pcb_pc sleep_sbl_xor2_x1_pcb_pc 0 0
vsleep_sbl_xor2_x1_pcb_pcb sleep_sbl_xor2_x1_pcb_pcb 0 0
xsleep_sbl_xor2_x1_pcb_hdr sleep_sbl_xor2_x1_pcb_vhdr 0 sleep_sbl_xor2_x1_pcb_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_xor2_x1_pcb 0 0 0 0 sleep_sbl_xor2_x1_pcb_y sleep_sbl_xor2_x1_pcb_y_n
+ sleep_sbl_xor2_x1_pcb_pc sleep_sbl_xor2_x1_pcb_pcb sleep_sbl_xor2_x1_pcb_vcc 0
+ sleep_sbl_xor2_x1_pcb_vpwr sbl_xor2_x1_pcb
dsleep_sbl_xor2_x1_pcb_nwell 0 sleep_sbl_xor2_x1_pcb_vpwr sbl_nwell_psub area=14.4918 pj=15.78

vsleep_sbl_tap_vpwr sleep_sbl_tap_vpwr 0 {vdd}
vsleep_sbl_tap_vhdr sleep_sbl_tap_vhdr 0 {vcc}
vsleep_sbl_tap_pc sleep_sbl_tap_pc 0 0
vsleep_sbl_tap_pcb sleep_sbl_tap_pcb 0 0
xsleep_sbl_tap_hdr sleep_sbl_tap_vhdr 0 sleep_sbl_tap_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_tap sleep_sbl_tap_pc sleep_sbl_tap_pcb sleep_sbl_tap_vcc 0 sleep_sbl_tap_vpwr sbl_tap
dsleep_sbl_tap_nwell 0 sleep_sbl_tap_vpwr sbl_nwell_psub area=2.4444 pj=7.5

vsleep_sbl_fill_x1_vpwr sleep_sbl_fill_x1_vpwr 0 {vdd}
vsleep_sbl_fill_x1_vhdr sleep_sbl_fill_x1_vhdr 0 {vcc}
vsleep_sbl_fill_x1_pc sleep_sbl_fill_x1_pc 0 0
vsleep_sbl_fill_x1_pcb sleep_sbl_fill_x1_pcb 0 0
xsleep_sbl_fill_x1_hdr sleep_sbl_fill_x1_vhdr 0 sleep_sbl_fill_x1_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_fill_x1 sleep_sbl_fill_x1_pc sleep_sbl_fill_x1_pcb sleep_sbl_fill_x1_vcc 0
+ sleep_sbl_fill_x1_vpwr sbl_fill_x1
dsleep_sbl_fill_x1_nwell 0 sleep_sbl_fill_x1_vpwr sbl_nwell_psub area=2.4444 pj=7.5

vsleep_sbl_fill_x2_vpwr sleep_sbl_fill_x2_vpwr 0 {vdd}
vsleep_sbl_fill_x2_vhdr sleep_sbl_fill_x2_vhdr 0 {vcc}
vsleep_sbl_fill_x2_pc sleep_sbl_fill_x2_pc 0 0
vsleep_sbl_fill_x2_pcb sleep_sbl_fill_x2_pcb 0 0
xsleep_sbl_fill_x2_hdr sleep_sbl_fill_x2_vhdr 0 sleep_sbl_fill_x2_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_fill_x2 sleep_sbl_fill_x2_pc sleep_sbl_fill_x2_pcb sleep_sbl_fill_x2_vcc 0
+ sleep_sbl_fill_x2_vpwr sbl_fill_x2
dsleep_sbl_fill_x2_nwell 0 sleep_sbl_fill_x2_vpwr sbl_nwell_psub area=3.783 pj=8.42

vsleep_sbl_fill_x4_vpwr sleep_sbl_fill_x4_vpwr 0 {vdd}
vsleep_sbl_fill_x4_vhdr sleep_sbl_fill_x4_vhdr 0 {vcc}
vsleep_sbl_fill_x4_pc sleep_sbl_fill_x4_pc 0 0
vsleep_sbl_fill_x4_pcb sleep_sbl_fill_x4_pcb 0 0
xsleep_sbl_fill_x4_hdr sleep_sbl_fill_x4_vhdr 0 sleep_sbl_fill_x4_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_fill_x4 sleep_sbl_fill_x4_pc sleep_sbl_fill_x4_pcb sleep_sbl_fill_x4_vcc 0
+ sleep_sbl_fill_x4_vpwr sbl_fill_x4
dsleep_sbl_fill_x4_nwell 0 sleep_sbl_fill_x4_vpwr sbl_nwell_psub area=6.4602 pj=10.26

vsleep_sbl_fill_x8_vpwr sleep_sbl_fill_x8_vpwr 0 {vdd}
vsleep_sbl_fill_x8_vhdr sleep_sbl_fill_x8_vhdr 0 {vcc}
vsleep_sbl_fill_x8_pc sleep_sbl_fill_x8_pc 0 0
vsleep_sbl_fill_x8_pcb sleep_sbl_fill_x8_pcb 0 0
xsleep_sbl_fill_x8_hdr sleep_sbl_fill_x8_vhdr 0 sleep_sbl_fill_x8_vcc 0 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsleep_sbl_fill_x8 sleep_sbl_fill_x8_pc sleep_sbl_fill_x8_pcb sleep_sbl_fill_x8_vcc 0
+ sleep_sbl_fill_x8_vpwr sbl_fill_x8
dsleep_sbl_fill_x8_nwell 0 sleep_sbl_fill_x8_vpwr sbl_nwell_psub area=11.8146 pj=13.94

* standby: VCC pin on the 0.5 V supply, no header

vstandby_sbl_buf_x2_vpwr standby_sbl_buf_x2_vpwr 0 {vdd}
vstandby_sbl_buf_x2_vcc standby_sbl_buf_x2_vcc 0 {vcc}
vstandby_sbl_buf_x2_pc standby_sbl_buf_x2_pc 0 0
vstandby_sbl_buf_x2_pcb standby_sbl_buf_x2_pcb 0 0
xstandby_sbl_buf_x2 0 0 standby_sbl_buf_x2_y standby_sbl_buf_x2_y_n standby_sbl_buf_x2_pc
+ standby_sbl_buf_x2_pcb standby_sbl_buf_x2_vcc 0 standby_sbl_buf_x2_vpwr sbl_buf_x2
dstandby_sbl_buf_x2_nwell 0 standby_sbl_buf_x2_vpwr sbl_nwell_psub area=7.7988 pj=11.18

vstandby_sbl_buf_x2_pcb_vpwr standby_sbl_buf_x2_pcb_vpwr 0 {vdd}
vstandby_sbl_buf_x2_pcb_vcc standby_sbl_buf_x2_pcb_vcc 0 {vcc}
vstandby_sbl_buf_x2_pcb_pc standby_sbl_buf_x2_pcb_pc 0 0
vstandby_sbl_buf_x2_pcb_pcb standby_sbl_buf_x2_pcb_pcb 0 0
xstandby_sbl_buf_x2_pcb 0 0 standby_sbl_buf_x2_pcb_y standby_sbl_buf_x2_pcb_y_n
+ standby_sbl_buf_x2_pcb_pc standby_sbl_buf_x2_pcb_pcb standby_sbl_buf_x2_pcb_vcc 0
+ standby_sbl_buf_x2_pcb_vpwr sbl_buf_x2_pcb
dstandby_sbl_buf_x2_pcb_nwell 0 standby_sbl_buf_x2_pcb_vpwr sbl_nwell_psub area=7.7988 pj=11.18

vstandby_sbl_and2_x1_vpwr standby_sbl_and2_x1_vpwr 0 {vdd}
vstandby_sbl_and2_x1_vcc standby_sbl_and2_x1_vcc 0 {vcc}
vstandby_sbl_and2_x1_pc standby_sbl_and2_x1_pc 0 0
vstandby_sbl_and2_x1_pcb standby_sbl_and2_x1_pcb 0 0
xstandby_sbl_and2_x1 0 0 0 0 standby_sbl_and2_x1_y standby_sbl_and2_x1_y_n standby_sbl_and2_x1_pc
+ standby_sbl_and2_x1_pcb standby_sbl_and2_x1_vcc 0 standby_sbl_and2_x1_vpwr sbl_and2_x1
dstandby_sbl_and2_x1_nwell 0 standby_sbl_and2_x1_vpwr sbl_nwell_psub area=10.476 pj=13.02

vstandby_sbl_and2_x1_pcb_vpwr standby_sbl_and2_x1_pcb_vpwr 0 {vdd}
vstandby_sbl_and2_x1_pcb_vcc standby_sbl_and2_x1_pcb_vcc 0 {vcc}
vstandby_sbl_and2_x1_pcb_pc standby_sbl_and2_x1_pcb_pc 0 0
vstandby_sbl_and2_x1_pcb_pcb standby_sbl_and2_x1_pcb_pcb 0 0
xstandby_sbl_and2_x1_pcb 0 0 0 0 standby_sbl_and2_x1_pcb_y standby_sbl_and2_x1_pcb_y_n
+ standby_sbl_and2_x1_pcb_pc standby_sbl_and2_x1_pcb_pcb standby_sbl_and2_x1_pcb_vcc 0
+ standby_sbl_and2_x1_pcb_vpwr sbl_and2_x1_pcb
dstandby_sbl_and2_x1_pcb_nwell 0 standby_sbl_and2_x1_pcb_vpwr sbl_nwell_psub area=10.476 pj=13.02

vstandby_sbl_xor2_x1_vpwr standby_sbl_xor2_x1_vpwr 0 {vdd}
vstandby_sbl_xor2_x1_vcc standby_sbl_xor2_x1_vcc 0 {vcc}
vstandby_sbl_xor2_x1_pc standby_sbl_xor2_x1_pc 0 0
vstandby_sbl_xor2_x1_pcb standby_sbl_xor2_x1_pcb 0 0
xstandby_sbl_xor2_x1 0 0 0 0 standby_sbl_xor2_x1_y standby_sbl_xor2_x1_y_n standby_sbl_xor2_x1_pc
+ standby_sbl_xor2_x1_pcb standby_sbl_xor2_x1_vcc 0 standby_sbl_xor2_x1_vpwr sbl_xor2_x1
dstandby_sbl_xor2_x1_nwell 0 standby_sbl_xor2_x1_vpwr sbl_nwell_psub area=14.4918 pj=15.78

vstandby_sbl_xor2_x1_pcb_vpwr standby_sbl_xor2_x1_pcb_vpwr 0 {vdd}
vstandby_sbl_xor2_x1_pcb_vcc standby_sbl_xor2_x1_pcb_vcc 0 {vcc}
vstandby_sbl_xor2_x1_pcb_pc standby_sbl_xor2_x1_pcb_pc 0 0
vstandby_sbl_xor2_x1_pcb_pcb standby_sbl_xor2_x1_pcb_pcb 0 0
xstandby_sbl_xor2_x1_pcb 0 0 0 0 standby_sbl_xor2_x1_pcb_y standby_sbl_xor2_x1_pcb_y_n
+ standby_sbl_xor2_x1_pcb_pc standby_sbl_xor2_x1_pcb_pcb standby_sbl_xor2_x1_pcb_vcc 0
+ standby_sbl_xor2_x1_pcb_vpwr sbl_xor2_x1_pcb
dstandby_sbl_xor2_x1_pcb_nwell 0 standby_sbl_xor2_x1_pcb_vpwr sbl_nwell_psub area=14.4918 pj=15.78

vstandby_sbl_tap_vpwr standby_sbl_tap_vpwr 0 {vdd}
vstandby_sbl_tap_vcc standby_sbl_tap_vcc 0 {vcc}
vstandby_sbl_tap_pc standby_sbl_tap_pc 0 0
vstandby_sbl_tap_pcb standby_sbl_tap_pcb 0 0
xstandby_sbl_tap standby_sbl_tap_pc standby_sbl_tap_pcb standby_sbl_tap_vcc 0 standby_sbl_tap_vpwr
+ sbl_tap
dstandby_sbl_tap_nwell 0 standby_sbl_tap_vpwr sbl_nwell_psub area=2.4444 pj=7.5

vstandby_sbl_fill_x1_vpwr standby_sbl_fill_x1_vpwr 0 {vdd}
vstandby_sbl_fill_x1_vcc standby_sbl_fill_x1_vcc 0 {vcc}
vstandby_sbl_fill_x1_pc standby_sbl_fill_x1_pc 0 0
vstandby_sbl_fill_x1_pcb standby_sbl_fill_x1_pcb 0 0
xstandby_sbl_fill_x1 standby_sbl_fill_x1_pc standby_sbl_fill_x1_pcb standby_sbl_fill_x1_vcc 0
+ standby_sbl_fill_x1_vpwr sbl_fill_x1
dstandby_sbl_fill_x1_nwell 0 standby_sbl_fill_x1_vpwr sbl_nwell_psub area=2.4444 pj=7.5

vstandby_sbl_fill_x2_vpwr standby_sbl_fill_x2_vpwr 0 {vdd}
vstandby_sbl_fill_x2_vcc standby_sbl_fill_x2_vcc 0 {vcc}
vstandby_sbl_fill_x2_pc standby_sbl_fill_x2_pc 0 0
vstandby_sbl_fill_x2_pcb standby_sbl_fill_x2_pcb 0 0
xstandby_sbl_fill_x2 standby_sbl_fill_x2_pc standby_sbl_fill_x2_pcb standby_sbl_fill_x2_vcc 0
+ standby_sbl_fill_x2_vpwr sbl_fill_x2
dstandby_sbl_fill_x2_nwell 0 standby_sbl_fill_x2_vpwr sbl_nwell_psub area=3.783 pj=8.42

vstandby_sbl_fill_x4_vpwr standby_sbl_fill_x4_vpwr 0 {vdd}
vstandby_sbl_fill_x4_vcc standby_sbl_fill_x4_vcc 0 {vcc}
vstandby_sbl_fill_x4_pc standby_sbl_fill_x4_pc 0 0
vstandby_sbl_fill_x4_pcb standby_sbl_fill_x4_pcb 0 0
xstandby_sbl_fill_x4 standby_sbl_fill_x4_pc standby_sbl_fill_x4_pcb standby_sbl_fill_x4_vcc 0
+ standby_sbl_fill_x4_vpwr sbl_fill_x4
dstandby_sbl_fill_x4_nwell 0 standby_sbl_fill_x4_vpwr sbl_nwell_psub area=6.4602 pj=10.26

vstandby_sbl_fill_x8_vpwr standby_sbl_fill_x8_vpwr 0 {vdd}
vstandby_sbl_fill_x8_vcc standby_sbl_fill_x8_vcc 0 {vcc}
vstandby_sbl_fill_x8_pc standby_sbl_fill_x8_pc 0 0
vstandby_sbl_fill_x8_pcb standby_sbl_fill_x8_pcb 0 0
xstandby_sbl_fill_x8 standby_sbl_fill_x8_pc standby_sbl_fill_x8_pcb standby_sbl_fill_x8_vcc 0
+ standby_sbl_fill_x8_vpwr sbl_fill_x8
dstandby_sbl_fill_x8_nwell 0 standby_sbl_fill_x8_vpwr sbl_nwell_psub area=11.8146 pj=13.94

.control
set num_threads=1

* ngspice's default gmin of 1e-12 S across every junction reads tens of
* picowatts that no device draws (doc/studies/logic_nfet.rst, gmin sweep)
option gmin=1e-15
op

* a failed operating point leaves value undefined and prints an empty figure,
* which sleep_post.tcl refuses
foreach cell sbl_buf_x2 sbl_buf_x2_pcb sbl_and2_x1 sbl_and2_x1_pcb sbl_xor2_x1 sbl_xor2_x1_pcb
+ sbl_tap sbl_fill_x1 sbl_fill_x2 sbl_fill_x4 sbl_fill_x8
  foreach supply vpwr vhdr pc pcb
    let value = v(sleep_{$cell}_{$supply})
    echo "sleep_{$cell}_{$supply}_v = $&value"
    unlet value
    let value = vsleep_{$cell}_{$supply}#branch
    echo "sleep_{$cell}_{$supply}_i = $&value"
    unlet value
  end
  let value = @dsleep_{$cell}_nwell[id]
  echo "sleep_{$cell}_nwell_i = $&value"
  unlet value
  foreach supply vpwr vcc pc pcb
    let value = v(standby_{$cell}_{$supply})
    echo "standby_{$cell}_{$supply}_v = $&value"
    unlet value
    let value = vstandby_{$cell}_{$supply}#branch
    echo "standby_{$cell}_{$supply}_i = $&value"
    unlet value
  end
end

* the output rails in sleep, at the drains of the boost pfets
foreach cell sbl_buf_x2 sbl_buf_x2_pcb sbl_and2_x1 sbl_and2_x1_pcb sbl_xor2_x1 sbl_xor2_x1_pcb
  foreach rail y y_n
    let value = v(sleep_{$cell}_{$rail})
    echo "sleep_{$cell}_{$rail}_v = $&value"
    unlet value
  end
end
.endc

.end
