// sbl_fill_x8: physical cell with rails and tracks only

`timescale 1ns / 1ps
`celldefine
module sbl_fill_x8 (
`ifdef USE_POWER_PINS
    PC, PC_B, VCC, VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout PC, PC_B, VCC, VGND, VPWR;
`endif
endmodule
`endcelldefine
