library (direction) {
  cell (zh33_nand2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : inout;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }
}
