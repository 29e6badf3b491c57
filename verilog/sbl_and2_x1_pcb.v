// specify block written by char/specify.tcl from lib/sbl_tt.lib
`timescale 1ns / 1ps
`celldefine
module sbl_and2_x1_pcb (A, A_N, B, B_N, Y, Y_N, PC, PC_B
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

    // a spacer while PC_B is low keeps the last value, which the rails hold as charge
    always @(A or A_N or PC_B)
        if (PC_B === 1'b0) begin
            if (A === 1'b1 && A_N === 1'b0)
                a = 1'b1;
            else if (A === 1'b0 && A_N === 1'b1)
                a = 1'b0;
            else if (A !== 1'b0 || A_N !== 1'b0)
                a = 1'bx;
        end

    always @(B or B_N or PC_B)
        if (PC_B === 1'b0) begin
            if (B === 1'b1 && B_N === 1'b0)
                b = 1'b1;
            else if (B === 1'b0 && B_N === 1'b1)
                b = 1'b0;
            else if (B !== 1'b0 || B_N !== 1'b0)
                b = 1'bx;
        end

    always @(posedge PC_B)
        {state, state_n} <= {a & b, ~(a & b)};

    assign Y = PC_B ? state : 1'b0;
    assign Y_N = PC_B ? state_n : 1'b0;

    specify
        (posedge PC_B => (Y +: A & B)) = 0.16105; // cell_rise[2,2] of PC_B rising_edge
        (negedge PC_B => (Y +: A & B)) = 0.26375; // cell_fall[2,2] of PC_B clear
        (posedge PC_B => (Y_N -: A & B)) = 0.15934; // cell_rise[2,2] of PC_B rising_edge
        (negedge PC_B => (Y_N -: A & B)) = 0.19737; // cell_fall[2,2] of PC_B clear
        $setup(A, posedge PC_B, 0.19388); // greatest of PC_B setup_rising
        $hold(negedge PC_B, A, -0.39825); // greatest of PC_B hold_falling
        $setup(A_N, posedge PC_B, 0.19388); // greatest of PC_B setup_rising
        $hold(negedge PC_B, A_N, -0.39825); // greatest of PC_B hold_falling
        $setup(B, posedge PC_B, 0.1965); // greatest of PC_B setup_rising
        $hold(negedge PC_B, B, -0.38047); // greatest of PC_B hold_falling
        $setup(B_N, posedge PC_B, 0.1965); // greatest of PC_B setup_rising
        $hold(negedge PC_B, B_N, -0.38047); // greatest of PC_B hold_falling
    endspecify
endmodule
`endcelldefine
