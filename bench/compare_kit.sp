* kit cells alone and followed by dlxtp_1, as extracted (kit) and from the
* kit's own netlist (plain); drivers and fanouts are extracted in both

* two fanouts of the kind under test, with 2 fF on the node and on each
* fanout output; a two-input fanout holds its other input at VPWR, so that
* one fanout is loaded on A and the other on B as in the SBL cascade
.subckt compare_fanouts_buf y vpwr
cy y 0 2f
xf1 y 0 0 vpwr vpwr f1 sky130_fd_sc_hd__buf_2
cf1 f1 0 2f
xf2 y 0 0 vpwr vpwr f2 sky130_fd_sc_hd__buf_2
cf2 f2 0 2f
.ends

.subckt compare_fanouts_and2 y vpwr
cy y 0 2f
xf1 y vpwr 0 0 vpwr vpwr f1 sky130_fd_sc_hd__and2_1
cf1 f1 0 2f
xf2 vpwr y 0 0 vpwr vpwr f2 sky130_fd_sc_hd__and2_1
cf2 f2 0 2f
.ends

.subckt compare_fanouts_xor2 y vpwr
cy y 0 2f
xf1 y vpwr 0 0 vpwr vpwr f1 sky130_fd_sc_hd__xor2_1
cf1 f1 0 2f
xf2 vpwr y 0 0 vpwr vpwr f2 sky130_fd_sc_hd__xor2_1
cf2 f2 0 2f
.ends

* dlxtp_1 with GATE from clkbuf_1, driving the fanouts of the kind under test
.subckt compare_latch_buf_kit d gate_in vpwr latch_vpwr clock_vpwr
xclock gate_in 0 0 clock_vpwr clock_vpwr gate sky130_fd_sc_hd__clkbuf_1
cgate gate 0 2f
xlatch d gate 0 0 latch_vpwr latch_vpwr q sky130_fd_sc_hd__dlxtp_1
xload q vpwr compare_fanouts_buf
.ends

.subckt compare_latch_and2_kit d gate_in vpwr latch_vpwr clock_vpwr
xclock gate_in 0 0 clock_vpwr clock_vpwr gate sky130_fd_sc_hd__clkbuf_1
cgate gate 0 2f
xlatch d gate 0 0 latch_vpwr latch_vpwr q sky130_fd_sc_hd__dlxtp_1
xload q vpwr compare_fanouts_and2
.ends

.subckt compare_latch_xor2_kit d gate_in vpwr latch_vpwr clock_vpwr
xclock gate_in 0 0 clock_vpwr clock_vpwr gate sky130_fd_sc_hd__clkbuf_1
cgate gate 0 2f
xlatch d gate 0 0 latch_vpwr latch_vpwr q sky130_fd_sc_hd__dlxtp_1
xload q vpwr compare_fanouts_xor2
.ends

.subckt compare_latch_buf_plain d gate_in vpwr latch_vpwr clock_vpwr
xclock gate_in 0 0 clock_vpwr clock_vpwr gate plain_clkbuf_1
cgate gate 0 2f
xlatch d gate 0 0 latch_vpwr latch_vpwr q plain_dlxtp_1
xload q vpwr compare_fanouts_buf
.ends

.subckt compare_latch_and2_plain d gate_in vpwr latch_vpwr clock_vpwr
xclock gate_in 0 0 clock_vpwr clock_vpwr gate plain_clkbuf_1
cgate gate 0 2f
xlatch d gate 0 0 latch_vpwr latch_vpwr q plain_dlxtp_1
xload q vpwr compare_fanouts_and2
.ends

.subckt compare_latch_xor2_plain d gate_in vpwr latch_vpwr clock_vpwr
xclock gate_in 0 0 clock_vpwr clock_vpwr gate plain_clkbuf_1
cgate gate 0 2f
xlatch d gate 0 0 latch_vpwr latch_vpwr q plain_dlxtp_1
xload q vpwr compare_fanouts_xor2
.ends

* buf_2
.subckt compare_buf_kit a gate_in vpwr cut_vpwr lcut_vpwr latch_vpwr clock_vpwr
xdrv a 0 0 vpwr vpwr d sky130_fd_sc_hd__buf_2
xcut d 0 0 cut_vpwr cut_vpwr y sky130_fd_sc_hd__buf_2
xload y vpwr compare_fanouts_buf
xldrv a 0 0 vpwr vpwr ld sky130_fd_sc_hd__buf_2
xlcut ld 0 0 lcut_vpwr lcut_vpwr ly sky130_fd_sc_hd__buf_2
xlatch ly gate_in vpwr latch_vpwr clock_vpwr compare_latch_buf_kit
.ends

.subckt compare_buf_plain a gate_in vpwr cut_vpwr lcut_vpwr latch_vpwr clock_vpwr
xdrv a 0 0 vpwr vpwr d sky130_fd_sc_hd__buf_2
xcut d 0 0 cut_vpwr cut_vpwr y plain_buf_2
xload y vpwr compare_fanouts_buf
xldrv a 0 0 vpwr vpwr ld sky130_fd_sc_hd__buf_2
xlcut ld 0 0 lcut_vpwr lcut_vpwr ly plain_buf_2
xlatch ly gate_in vpwr latch_vpwr clock_vpwr compare_latch_buf_plain
.ends

* and2_1
.subckt compare_and2_kit a b gate_in vpwr cut_vpwr lcut_vpwr latch_vpwr clock_vpwr
xdrva a 0 0 vpwr vpwr da sky130_fd_sc_hd__buf_2
xdrvb b 0 0 vpwr vpwr db sky130_fd_sc_hd__buf_2
xcut da db 0 0 cut_vpwr cut_vpwr y sky130_fd_sc_hd__and2_1
xload y vpwr compare_fanouts_and2
xldrva a 0 0 vpwr vpwr lda sky130_fd_sc_hd__buf_2
xldrvb b 0 0 vpwr vpwr ldb sky130_fd_sc_hd__buf_2
xlcut lda ldb 0 0 lcut_vpwr lcut_vpwr ly sky130_fd_sc_hd__and2_1
xlatch ly gate_in vpwr latch_vpwr clock_vpwr compare_latch_and2_kit
.ends

.subckt compare_and2_plain a b gate_in vpwr cut_vpwr lcut_vpwr latch_vpwr clock_vpwr
xdrva a 0 0 vpwr vpwr da sky130_fd_sc_hd__buf_2
xdrvb b 0 0 vpwr vpwr db sky130_fd_sc_hd__buf_2
xcut da db 0 0 cut_vpwr cut_vpwr y plain_and2_1
xload y vpwr compare_fanouts_and2
xldrva a 0 0 vpwr vpwr lda sky130_fd_sc_hd__buf_2
xldrvb b 0 0 vpwr vpwr ldb sky130_fd_sc_hd__buf_2
xlcut lda ldb 0 0 lcut_vpwr lcut_vpwr ly plain_and2_1
xlatch ly gate_in vpwr latch_vpwr clock_vpwr compare_latch_and2_plain
.ends

* xor2_1
.subckt compare_xor2_kit a b gate_in vpwr cut_vpwr lcut_vpwr latch_vpwr clock_vpwr
xdrva a 0 0 vpwr vpwr da sky130_fd_sc_hd__buf_2
xdrvb b 0 0 vpwr vpwr db sky130_fd_sc_hd__buf_2
xcut da db 0 0 cut_vpwr cut_vpwr y sky130_fd_sc_hd__xor2_1
xload y vpwr compare_fanouts_xor2
xldrva a 0 0 vpwr vpwr lda sky130_fd_sc_hd__buf_2
xldrvb b 0 0 vpwr vpwr ldb sky130_fd_sc_hd__buf_2
xlcut lda ldb 0 0 lcut_vpwr lcut_vpwr ly sky130_fd_sc_hd__xor2_1
xlatch ly gate_in vpwr latch_vpwr clock_vpwr compare_latch_xor2_kit
.ends

.subckt compare_xor2_plain a b gate_in vpwr cut_vpwr lcut_vpwr latch_vpwr clock_vpwr
xdrva a 0 0 vpwr vpwr da sky130_fd_sc_hd__buf_2
xdrvb b 0 0 vpwr vpwr db sky130_fd_sc_hd__buf_2
xcut da db 0 0 cut_vpwr cut_vpwr y plain_xor2_1
xload y vpwr compare_fanouts_xor2
xldrva a 0 0 vpwr vpwr lda sky130_fd_sc_hd__buf_2
xldrvb b 0 0 vpwr vpwr ldb sky130_fd_sc_hd__buf_2
xlcut lda ldb 0 0 lcut_vpwr lcut_vpwr ly plain_xor2_1
xlatch ly gate_in vpwr latch_vpwr clock_vpwr compare_latch_xor2_plain
.ends
