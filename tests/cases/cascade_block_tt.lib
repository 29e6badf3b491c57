/* input capacitances of the buffer pair at tt, for tests/cascade.test */
library (cascade_block_tt) {
    cell (sbl_buf_x2) {
        pin (A) { direction : input ; capacitance : 0.0017 ; }
        pin (A_N) { direction : input ; capacitance : 0.0018 ; }
        pin (PC) { direction : inout ; capacitance : 0.0048 ; }
        pin (PC_B) { direction : inout ; capacitance : 0.0008 ; }
        pin (Y) { direction : output ; }
        pin (Y_N) { direction : output ; }
    }
    cell (sbl_buf_x2_pcb) {
        pin (A) { direction : input ; capacitance : 0.0016 ; }
        pin (A_N) { direction : input ; capacitance : 0.0019 ; }
        pin (PC) { direction : inout ; capacitance : 0.0008 ; }
        pin (PC_B) { direction : inout ; capacitance : 0.0048 ; }
        pin (Y) { direction : output ; }
        pin (Y_N) { direction : output ; }
    }
}
