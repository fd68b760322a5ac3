library (garbled_template) {
  cell (probe) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.04");
          index_2 ("0.002, 0.01");
          values ("0.020, 0.050", "0.030, 0.062");
        }
      }
    }
  }
}
