// the library's plain gates for Yosys's internal gates
module \$_NAND_ (input A, input B, output Y);
    zh33_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
    zh33_nor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
    zh33_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
