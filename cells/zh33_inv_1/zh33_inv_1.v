`timescale 1ns / 1ps

module zh33_inv_1 (
    input  A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign Y = !A;
endmodule
