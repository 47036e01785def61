// a NOR2 as abc leaves it in NAND2 and inverters, for extract to replace
module zh33_nor2_1 (input A, input B, output Y);
    wire a_n, b_n, y_n;
    \$_NOT_ invert_a (.A(A), .Y(a_n));
    \$_NOT_ invert_b (.A(B), .Y(b_n));
    \$_NAND_ either (.A(a_n), .B(b_n), .Y(y_n));
    \$_NOT_ invert_y (.A(y_n), .Y(Y));
endmodule
