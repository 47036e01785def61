// the only usable implicant of y is c = a & b, which settles after y's own inputs
module late (a, b, y, c);
  input a, b;
  output y, c;
  wire ab_n;
  zh33_schmitt_nand2_1 ny (.A(a), .B(b), .Y(y));
  zh33_schmitt_nand2_1 nab (.A(a), .B(b), .Y(ab_n));
  zh33_inv_1 iab (.A(ab_n), .Y(c));
endmodule
