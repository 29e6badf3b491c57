// specify block written by char/specify.tcl from lib/sbl_tt.lib
`timescale 1ns / 1ps
`celldefine
module sbl_buf_x2 (A, A_N, Y, Y_N, PC, PC_B
`ifdef USE_POWER_PINS
    , VCC, VGND, VPWR
`endif
);
    input A, A_N;
    output Y, Y_N;
    inout PC, PC_B;
`ifdef USE_POWER_PINS
    inout VCC, VGND, VPWR;
`endif

    reg value, value_n;
    reg state, state_n;

    // a spacer while PC is low keeps the last value, which the rails hold as charge
    always @(A or A_N or PC)
        if (PC === 1'b0) begin
            if (A === 1'b1 && A_N === 1'b0)
                {value, value_n} = 2'b10;
            else if (A === 1'b0 && A_N === 1'b1)
                {value, value_n} = 2'b01;
            else if (A !== 1'b0 || A_N !== 1'b0)
                {value, value_n} = 2'bxx;
        end

    always @(posedge PC)
        {state, state_n} <= {value, value_n};

    assign Y = PC ? state : 1'b0;
    assign Y_N = PC ? state_n : 1'b0;

    specify
        (posedge PC => (Y +: A)) = 0.16007; // cell_rise[2,2] of PC rising_edge
        (negedge PC => (Y +: A)) = 0.19874; // cell_fall[2,2] of PC clear
        (posedge PC => (Y_N -: A)) = 0.15997; // cell_rise[2,2] of PC rising_edge
        (negedge PC => (Y_N -: A)) = 0.19727; // cell_fall[2,2] of PC clear
        $setup(A, posedge PC, 0.18601); // greatest of PC setup_rising
        $hold(negedge PC, A, -0.36676); // greatest of PC hold_falling
        $setup(A_N, posedge PC, 0.18601); // greatest of PC setup_rising
        $hold(negedge PC, A_N, -0.36676); // greatest of PC hold_falling
    endspecify
endmodule
`endcelldefine
