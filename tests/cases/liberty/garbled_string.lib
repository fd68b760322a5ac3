library (garbled_string) {
  comment : "not closed;
  time_unit : 1ns;
}
