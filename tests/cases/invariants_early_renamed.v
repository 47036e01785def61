// invariants_early_reinforced.v with the output c renamed c_out
module early (a, b, y, c_out);
  input a, b;
  output y, c_out;
  wire a1, a2, a3, p, b1, b2, b3, q, ab_n;
  zh33_schmitt_inv_1 da1 (.A(a), .Y(a1));
  zh33_schmitt_inv_1 da2 (.A(a1), .Y(a2));
  zh33_schmitt_inv_1 da3 (.A(a2), .Y(a3));
  zh33_schmitt_inv_1 da4 (.A(a3), .Y(p));
  zh33_schmitt_inv_1 db1 (.A(b), .Y(b1));
  zh33_schmitt_inv_1 db2 (.A(b1), .Y(b2));
  zh33_schmitt_inv_1 db3 (.A(b2), .Y(b3));
  zh33_schmitt_inv_1 db4 (.A(b3), .Y(q));
  zh33_rnand2_c0y1_1 ny (.A(p), .B(q), .Y(y), .CTRL(c_out));
  zh33_schmitt_nand2_1 nab (.A(a), .B(b), .Y(ab_n));
  zh33_inv_1 iab (.A(ab_n), .Y(c_out));
endmodule
