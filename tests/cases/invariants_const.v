// gate inputs tied by Verilog constants: h = !1'b0 and g = !(b & 1'b1), so y1 = !(!a & h) is a for every
// input, and y2 = !(a & g)
module consts (a, b, y1, y2);
  input a, b;
  output y1, y2;
  wire a_n, h, g;
  zh33_inv_1 ia (.A(a), .Y(a_n));
  zh33_inv_1 ih (.A(1'b0), .Y(h));
  zh33_schmitt_nand2_1 ng (.A(b), .B(1'b1), .Y(g));
  zh33_schmitt_nand2_1 ny1 (.A(a_n), .B(h), .Y(y1));
  zh33_schmitt_nand2_1 ny2 (.A(a), .B(g), .Y(y2));
endmodule
