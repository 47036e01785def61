`timescale 1ns / 1ps

module zh33_nand2_1 (
    input  A,
    input  B,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign Y = !(A & B);

    // specify begin
    // specify end
endmodule
