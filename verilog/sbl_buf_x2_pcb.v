// specify block written by char/specify.tcl from lib/sbl_tt.lib
`timescale 1ns / 1ps
`celldefine
module sbl_buf_x2_pcb (A, A_N, Y, Y_N, PC, PC_B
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

    // a spacer while PC_B is low keeps the last value, which the rails hold as charge
    always @(A or A_N or PC_B)
        if (PC_B === 1'b0) begin
            if (A === 1'b1 && A_N === 1'b0)
                {value, value_n} = 2'b10;
            else if (A === 1'b0 && A_N === 1'b1)
                {value, value_n} = 2'b01;
            else if (A !== 1'b0 || A_N !== 1'b0)
                {value, value_n} = 2'bxx;
        end

    always @(posedge PC_B)
        {state, state_n} <= {value, value_n};

    assign Y = PC_B ? state : 1'b0;
    assign Y_N = PC_B ? state_n : 1'b0;

    specify
        (posedge PC_B => (Y +: A)) = 0.16015; // cell_rise[2,2] of PC_B rising_edge
        (negedge PC_B => (Y +: A)) = 0.1986; // cell_fall[2,2] of PC_B clear
        (posedge PC_B => (Y_N -: A)) = 0.15961; // cell_rise[2,2] of PC_B rising_edge
        (negedge PC_B => (Y_N -: A)) = 0.19695; // cell_fall[2,2] of PC_B clear
        $setup(A, posedge PC_B, 0.18571); // greatest of PC_B setup_rising
        $hold(negedge PC_B, A, -0.36676); // greatest of PC_B hold_falling
        $setup(A_N, posedge PC_B, 0.18571); // greatest of PC_B setup_rising
        $hold(negedge PC_B, A_N, -0.36676); // greatest of PC_B hold_falling
    endspecify
endmodule
`endcelldefine
