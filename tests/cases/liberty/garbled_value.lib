library (garbled_value) {
  lu_table_template (slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04");
    index_2 ("0.002, 0.01");
  }
  cell (probe) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (slew_first) {
          values ( \
            "0.020, 0.050", \
            "0.030, 0.O62" \
          );
        }
      }
    }
  }
}
