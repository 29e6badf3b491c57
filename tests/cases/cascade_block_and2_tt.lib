/* input capacitances of a buffer pair and an and2 pair at tt, for tests/cascade.test */
library (cascade_block_and2_tt) {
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
    cell (sbl_and2_x1) {
        pin (A) { direction : input ; capacitance : 0.0015 ; }
        pin (A_N) { direction : input ; capacitance : 0.0016 ; }
        pin (B) { direction : input ; capacitance : 0.0014 ; }
        pin (B_N) { direction : input ; capacitance : 0.0015 ; }
        pin (PC) { direction : inout ; capacitance : 0.0048 ; }
        pin (PC_B) { direction : inout ; capacitance : 0.0008 ; }
        pin (Y) { direction : output ; }
        pin (Y_N) { direction : output ; }
    }
    cell (sbl_and2_x1_pcb) {
        pin (A) { direction : input ; capacitance : 0.00155 ; }
        pin (A_N) { direction : input ; capacitance : 0.00165 ; }
        pin (B) { direction : input ; capacitance : 0.00145 ; }
        pin (B_N) { direction : input ; capacitance : 0.0016 ; }
        pin (PC) { direction : inout ; capacitance : 0.0008 ; }
        pin (PC_B) { direction : inout ; capacitance : 0.0048 ; }
        pin (Y) { direction : output ; }
        pin (Y_N) { direction : output ; }
    }
}
