// specify block written by char/specify.tcl from build/lib/sbl_old.lib
// specify_old_block: a model that already holds a specify block

`timescale 1ns / 1ps
module sbl_buf_x2 (A, A_N, Y, Y_N, PC, PC_B);
    input A, A_N;
    output Y, Y_N;
    input PC, PC_B;

    assign Y = PC & A;
    assign Y_N = PC & A_N;

    specify
        (PC => Y) = (9.9, 9.9);
    endspecify
endmodule
