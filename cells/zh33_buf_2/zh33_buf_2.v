`timescale 1ns / 1ps

module zh33_buf_2 (
    input  A,
    output X
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign X = A;

    // specify begin: written by char/specify.tcl from lib/zh33__tt_025C_3v30.lib
    // cell_rise and cell_fall at input transition 1 ns and load 0.015 pF
    specify
        (A => X) = (0.330, 0.454);
    endspecify
    // specify end
endmodule
