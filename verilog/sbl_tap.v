// sbl_tap: well and substrate tie

`timescale 1ns / 1ps
`celldefine
module sbl_tap (
`ifdef USE_POWER_PINS
    PC, PC_B, VCC, VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout PC, PC_B, VCC, VGND, VPWR;
`endif
endmodule
`endcelldefine
