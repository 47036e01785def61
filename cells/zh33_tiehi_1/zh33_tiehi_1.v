`timescale 1ns / 1ps

module zh33_tiehi_1 (
    output HI
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign HI = 1'b1;
endmodule
