// y = !(a & b) on copies of a and b delayed by Schmitt inverters; ctrl_a = a & b is 0 in six vectors of eight,
// ctrl_b = (a & b) | d in three, and both imply y = 1 when 0
module score (a, b, d, y, ctrl_a, ctrl_b);
  input a, b, d;
  output y, ctrl_a, ctrl_b;
  wire a1, a2, a3, p, b1, b2, b3, q, ab_n, d_n;
  zh33_schmitt_inv_1 da1 (.A(a), .Y(a1));
  zh33_schmitt_inv_1 da2 (.A(a1), .Y(a2));
  zh33_schmitt_inv_1 da3 (.A(a2), .Y(a3));
  zh33_schmitt_inv_1 da4 (.A(a3), .Y(p));
  zh33_schmitt_inv_1 db1 (.A(b), .Y(b1));
  zh33_schmitt_inv_1 db2 (.A(b1), .Y(b2));
  zh33_schmitt_inv_1 db3 (.A(b2), .Y(b3));
  zh33_schmitt_inv_1 db4 (.A(b3), .Y(q));
  zh33_schmitt_nand2_1 ny (.A(p), .B(q), .Y(y));
  zh33_schmitt_nand2_1 nab (.A(a), .B(b), .Y(ab_n));
  zh33_inv_1 iab (.A(ab_n), .Y(ctrl_a));
  zh33_inv_1 id (.A(d), .Y(d_n));
  zh33_schmitt_nand2_1 nabd (.A(ab_n), .B(d_n), .Y(ctrl_b));
endmodule
