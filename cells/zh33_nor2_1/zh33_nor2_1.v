`timescale 1ns / 1ps

module zh33_nor2_1 (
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
    assign Y = !(A | B);

    // specify begin: written by char/specify.tcl from lib/zh33__tt_025C_3v30.lib
    // cell_rise and cell_fall at input transition 1 ns and load 0.015 pF
    specify
        (A => Y) = (0.500, 0.255);
        (B => Y) = (0.653, 0.208);
    endspecify
    // specify end
endmodule
