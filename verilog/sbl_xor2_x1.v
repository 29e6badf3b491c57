// specify block written by char/specify.tcl from lib/sbl_tt.lib
`timescale 1ns / 1ps
`celldefine
module sbl_xor2_x1 (A, A_N, B, B_N, Y, Y_N, PC, PC_B
`ifdef USE_POWER_PINS
    , VCC, VGND, VPWR
`endif
);
    input A, A_N, B, B_N;
    output Y, Y_N;
    inout PC, PC_B;
`ifdef USE_POWER_PINS
    inout VCC, VGND, VPWR;
`endif

    reg a, b;
    reg state, state_n;

    // a spacer while PC is low keeps the last value, which the rails hold as charge
    always @(A or A_N or PC)
        if (PC === 1'b0) begin
            if (A === 1'b1 && A_N === 1'b0)
                a = 1'b1;
            else if (A === 1'b0 && A_N === 1'b1)
                a = 1'b0;
            else if (A !== 1'b0 || A_N !== 1'b0)
                a = 1'bx;
        end

    always @(B or B_N or PC)
        if (PC === 1'b0) begin
            if (B === 1'b1 && B_N === 1'b0)
                b = 1'b1;
            else if (B === 1'b0 && B_N === 1'b1)
                b = 1'b0;
            else if (B !== 1'b0 || B_N !== 1'b0)
                b = 1'bx;
        end

    always @(posedge PC)
        {state, state_n} <= {a ^ b, ~(a ^ b)};

    assign Y = PC ? state : 1'b0;
    assign Y_N = PC ? state_n : 1'b0;

    specify
        (posedge PC => (Y +: A ^ B)) = 0.15136; // cell_rise[2,2] of PC rising_edge
        (negedge PC => (Y +: A ^ B)) = 0.25156; // cell_fall[2,2] of PC clear
        (posedge PC => (Y_N -: A ^ B)) = 0.15186; // cell_rise[2,2] of PC rising_edge
        (negedge PC => (Y_N -: A ^ B)) = 0.25139; // cell_fall[2,2] of PC clear
        $setup(A, posedge PC, 0.21837); // greatest of PC setup_rising
        $hold(negedge PC, A, -0.70962); // greatest of PC hold_falling
        $setup(A_N, posedge PC, 0.21837); // greatest of PC setup_rising
        $hold(negedge PC, A_N, -0.70962); // greatest of PC hold_falling
        $setup(B, posedge PC, 0.20321); // greatest of PC setup_rising
        $hold(negedge PC, B, -0.69009); // greatest of PC hold_falling
        $setup(B_N, posedge PC, 0.20321); // greatest of PC setup_rising
        $hold(negedge PC, B_N, -0.69009); // greatest of PC hold_falling
    endspecify
endmodule
`endcelldefine
