// two reinforceable gates on delayed inputs: g_a has an implicant a & b that is 0 in 12 vectors
// of 16, g_b only the copies of e and f inside its Schmitt delay chains, 0 in 8
module pair (a, b, e, f, y1, y2, ab);
  input a, b, e, f;
  output y1, y2, ab;
  wire a1, a2, a3, p, b1, b2, b3, q, ab_n;
  wire e1, e2, e3, r, f1, f2, f3, s;
  zh33_schmitt_inv_1 da1 (.A(a), .Y(a1));
  zh33_schmitt_inv_1 da2 (.A(a1), .Y(a2));
  zh33_schmitt_inv_1 da3 (.A(a2), .Y(a3));
  zh33_schmitt_inv_1 da4 (.A(a3), .Y(p));
  zh33_schmitt_inv_1 db1 (.A(b), .Y(b1));
  zh33_schmitt_inv_1 db2 (.A(b1), .Y(b2));
  zh33_schmitt_inv_1 db3 (.A(b2), .Y(b3));
  zh33_schmitt_inv_1 db4 (.A(b3), .Y(q));
  zh33_schmitt_nand2_1 g_a (.A(p), .B(q), .Y(y1));
  zh33_schmitt_nand2_1 nab (.A(a), .B(b), .Y(ab_n));
  zh33_inv_1 iab (.A(ab_n), .Y(ab));
  zh33_schmitt_inv_1 de1 (.A(e), .Y(e1));
  zh33_schmitt_inv_1 de2 (.A(e1), .Y(e2));
  zh33_schmitt_inv_1 de3 (.A(e2), .Y(e3));
  zh33_schmitt_inv_1 de4 (.A(e3), .Y(r));
  zh33_schmitt_inv_1 df1 (.A(f), .Y(f1));
  zh33_schmitt_inv_1 df2 (.A(f1), .Y(f2));
  zh33_schmitt_inv_1 df3 (.A(f2), .Y(f3));
  zh33_schmitt_inv_1 df4 (.A(f3), .Y(s));
  zh33_schmitt_nand2_1 g_b (.A(r), .B(s), .Y(y2));
endmodule
