`timescale 1ns / 1ps

module zh33_schmitt_inv_1 (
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

    // specify begin: written by char/specify.tcl from lib/zh33__tt_025C_3v30.lib
    // cell_rise and cell_fall at input transition 1 ns and load 0.015 pF
    specify
        (A => Y) = (0.944, 0.822);
    endspecify
    // specify end
endmodule
