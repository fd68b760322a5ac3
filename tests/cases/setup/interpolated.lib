/* setup check test library: the setup table's grid does not hold 40 ps, and its axes are in ps */
library (interpolated) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 100, 600");
    index_2 ("10, 100, 600");
  }
  cell (doe_nor4_k3) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          values ("-30, -21, 5", \
                  "-24, -12, 8", \
                  "10, 15, 40");
        }
      }
    }
  }
}
