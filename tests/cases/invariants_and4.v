// y = !(a & b & c & d): a = 1 => y = 1 holds for every vector but a = b = c = d = 1
module and4 (a, b, c, d, y);
  input a, b, c, d;
  output y;
  wire ab_n, ab, cd_n, cd;
  zh33_schmitt_nand2_1 n1 (.A(a), .B(b), .Y(ab_n));
  zh33_inv_1 i1 (.A(ab_n), .Y(ab));
  zh33_schmitt_nand2_1 n2 (.A(c), .B(d), .Y(cd_n));
  zh33_inv_1 i2 (.A(cd_n), .Y(cd));
  zh33_schmitt_nand2_1 ny (.A(ab), .B(cd), .Y(y));
endmodule
