library (garbled_brace) {
  time_unit : "1ns";
  cell (probe) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
  }
}
