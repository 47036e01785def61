// NAND2 and inverter of the library for Yosys's internal gates
// zh33_schmitt_nand2_1 stands for the plain NAND2 until zh33_nand2_1 is drawn
module \$_NAND_ (input A, input B, output Y);
    zh33_schmitt_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
    zh33_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
