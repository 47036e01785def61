`timescale 1ns / 1ps

module zh33_tielo_1 (
    output LO
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign LO = 1'b0;
endmodule
