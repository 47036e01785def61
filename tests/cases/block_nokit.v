module block_nokit(A, Y);
  input A;
  output Y;
  wire middle;
  zh33_inv_1 first (
    .A(A),
    .Y(middle)
  );
  zh33_nokit_1 second (
    .A(middle),
    .Y(Y)
  );
endmodule
