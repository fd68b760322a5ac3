library (garbled_semicolon) {
  time_unit : "1ns";
  cell (probe) {
    area : 5.4432
    cell_leakage_power : 63.0;
  }
}
