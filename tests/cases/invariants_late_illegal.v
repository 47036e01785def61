// invariants_late.v with CTRL of y on ab_n, which is low exactly while a & b is high
module late (a, b, y, c);
  input a, b;
  output y, c;
  wire ab_n;
  zh33_rnand2_c0y1_1 ny (.A(a), .B(b), .Y(y), .CTRL(ab_n));
  zh33_schmitt_nand2_1 nab (.A(a), .B(b), .Y(ab_n));
  zh33_inv_1 iab (.A(ab_n), .Y(c));
endmodule
