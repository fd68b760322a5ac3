library (garbled_extra_brace) {
  time_unit : "1ns";
  cell (probe) {
    area : 5.4432;
  }
  }
}
