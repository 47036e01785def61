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

    // specify begin
    // specify end
endmodule
