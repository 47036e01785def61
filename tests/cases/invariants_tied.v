// a tie cell holds nheld at 1 through its B input, and feeds ng's B input, which leaves ng an inverter of x;
// ci = 0 forces x = 0 two gates ahead of ng, so ng may take ci as CTRL although its B never switches
module tied (a, c, d, y1, y2);
  input a, c, d;
  output y1, y2;
  wire hi, lo, c_n, ci, n1, x;
  zh33_tiehi_1 thi (.HI(hi));
  zh33_tielo_1 tlo (.LO(lo));
  zh33_schmitt_nand2_1 nheld (.A(a), .B(lo), .Y(y1));
  zh33_inv_1 ic1 (.A(c), .Y(c_n));
  zh33_inv_1 ic2 (.A(c_n), .Y(ci));
  zh33_schmitt_nand2_1 n1g (.A(ci), .B(d), .Y(n1));
  zh33_inv_1 ix (.A(n1), .Y(x));
  zh33_schmitt_nand2_1 ng (.A(x), .B(hi), .Y(y2));
endmodule
