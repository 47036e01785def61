// invariants_late.v with y reinforced under CTRL c, and B of nab moved from b to a, so c = a
module late (a, b, y, c);
  input a, b;
  output y, c;
  wire ab_n;
  zh33_rnand2_c0y1_1 ny (.A(a), .B(b), .Y(y), .CTRL(c));
  zh33_schmitt_nand2_1 nab (.A(a), .B(a), .Y(ab_n));
  zh33_inv_1 iab (.A(ab_n), .Y(c));
endmodule
