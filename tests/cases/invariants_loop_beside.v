// invariants_loop.v with two gates beside the loop that closes through c2 = 0 => y2 = 1. q = !(d4 & e4) reads
// copies of d and e two inverters later than d2 and e2, so nq takes d2 = 0 => q = 1: it drives c2, but its
// CTRL is not downstream of y2. o3 = !k4 on a copy of o1 through four Schmitt inverters, so nz takes
// k2 = 1 => o3 = 0: its CTRL is downstream of y2, but it drives the output o3 alone
module loop (a, b, d, e, o1, o2, o3);
  input a, b, d, e;
  output o1, o2, o3;
  wire a1, a2, a3, a4, b1, b2, b3, b4, d1, d2, d3, d4, e1, e2, e3, e4, k1, k2, k3, k4;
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
  zh33_inv_1 dd3 (.A(d2), .Y(d3));
  zh33_inv_1 dd4 (.A(d3), .Y(d4));
  zh33_inv_1 de1 (.A(e), .Y(e1));
  zh33_inv_1 de2 (.A(e1), .Y(e2));
  zh33_inv_1 de3 (.A(e2), .Y(e3));
  zh33_inv_1 de4 (.A(e3), .Y(e4));
  zh33_schmitt_inv_1 dk1 (.A(o1), .Y(k1));
  zh33_schmitt_inv_1 dk2 (.A(k1), .Y(k2));
  zh33_schmitt_inv_1 dk3 (.A(k2), .Y(k3));
  zh33_schmitt_inv_1 dk4 (.A(k3), .Y(k4));
  zh33_schmitt_nand2_1 ny1 (.A(a4), .B(b4), .Y(y1));
  zh33_schmitt_nand2_1 np (.A(a), .B(b), .Y(p));
  zh33_schmitt_nand2_1 ny2 (.A(d), .B(e), .Y(y2));
  zh33_schmitt_nand2_1 nq (.A(d4), .B(e4), .Y(q));
  zh33_schmitt_nand2_1 nz (.A(k4), .B(k4), .Y(o3));
  zh33_schmitt_nand2_1 nc1 (.A(p), .B(y2), .Y(c1));
  zh33_schmitt_nand2_1 nc2 (.A(q), .B(y1), .Y(c2));
  zh33_inv_1 io1 (.A(c1), .Y(o1));
  zh33_inv_1 io2 (.A(c2), .Y(o2));
endmodule
