// invariants_loop.v with both rewrites that the tool must not take together: y1 under CTRL c1
// and y2 under CTRL c2
module loop (a, b, d, e, o1, o2);
  input a, b, d, e;
  output o1, o2;
  wire a1, a2, a3, a4, b1, b2, b3, b4, d1, d2, e1, e2;
  wire y1, y2, p, q, c1, c2;
  zh33_schmitt_inv_1 da1 (.A(a), .Y(a1));
  zh33_schmitt_inv_1 da2 (.A(a1), .Y(a2));
  zh33_schmitt_inv_1 da3 (.A(a2), .Y(a3));
  zh33_schmitt_inv_1 da4 (.A(a3), .Y(a4));
  zh33_schmitt_inv_1 db1 (.A(b), .Y(b1));
  zh33_schmitt_inv_1 db2 (.A(b1), .Y(b2));
  zh33_schmitt_inv_1 db3 (.A(b2), .Y(b3));
  zh33_schmitt_inv_1 db4 (.A(b3), .Y(b4));
  zh33_inv_1 dd1 (.A(d), .Y(d1));
  zh33_inv_1 dd2 (.A(d1), .Y(d2));
  zh33_inv_1 de1 (.A(e), .Y(e1));
  zh33_inv_1 de2 (.A(e1), .Y(e2));
  zh33_rnand2_c0y1_1 ny1 (.A(a4), .B(b4), .Y(y1), .CTRL(c1));
  zh33_schmitt_nand2_1 np (.A(a), .B(b), .Y(p));
  zh33_rnand2_c0y1_1 ny2 (.A(d), .B(e), .Y(y2), .CTRL(c2));
  zh33_schmitt_nand2_1 nq (.A(d2), .B(e2), .Y(q));
  zh33_schmitt_nand2_1 nc1 (.A(p), .B(y2), .Y(c1));
  zh33_schmitt_nand2_1 nc2 (.A(q), .B(y1), .Y(c2));
  zh33_inv_1 io1 (.A(c1), .Y(o1));
  zh33_inv_1 io2 (.A(c2), .Y(o2));
endmodule
