// sbl_buf_x2_pcb: phase-alignment buffer on PC_B
// The outputs are captured on the rising edge of PC_B and held while PC_B is
// high; both rails return to the spacer (0) while PC_B is low. A captured
// pair that is not a legal dual-rail value (A == A_N) gives x on both rails.

`timescale 1ns / 1ps
`celldefine
module sbl_buf_x2_pcb (A, A_N, Y, Y_N, PC, PC_B
`ifdef USE_POWER_PINS
    , VCC, VGND, VPWR
`endif
);
    input A, A_N;
    output Y, Y_N;
    input PC, PC_B;
`ifdef USE_POWER_PINS
    inout VCC, VGND, VPWR;
`endif

    reg state, state_n;

    always @(posedge PC_B) begin
        if (A !== A_N && (A === 1'b0 || A === 1'b1)) begin
            state <= A;
            state_n <= A_N;
        end else begin
            state <= 1'bx;
            state_n <= 1'bx;
        end
    end

    assign Y = PC_B ? state : 1'b0;
    assign Y_N = PC_B ? state_n : 1'b0;
endmodule
`endcelldefine
