module block_case(A, Y);
  input A;
  output Y;
  wire y;
  zh33_inv_1 first (
    .A(A),
    .Y(y)
  );
  zh33_inv_1 second (
    .A(y),
    .Y(Y)
  );
endmodule
