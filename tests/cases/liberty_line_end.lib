library (line_end) {
  cell (zh33_nand2_1) {
    area : 5.55
    pin (A) {
      direction : input
      capacitance : 0.0042
    }
    pin (B) {
      capacitance : 0.0042
      direction : input
    }
    pin (Y) {
      direction : output
      function : "!(A & B)"
    }
  }
}
