/* Tables of each shape the reader takes. cell_fall holds the values of cell_rise on a
   template with the load first, so both must give the same figure at any point. */

library (tables) {
  comment : "test fixture for tests/test_liberty.tcl";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.16");
    index_2 ("0.002, 0.01, 0.04");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.002, 0.01, 0.04");
    index_2 ("0.01, 0.04, 0.16");
  }
  power_lut_template (slew_only) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.16");
  }
  cell (probe) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (slew_first) {
          values ( \
            "0.020, 0.050, 0.140", \
            "0.030, 0.062, 0.160", \
            "0.070, 0.110, 0.230" \
          );
        }
        cell_fall (load_first) {
          values ( \
            "0.020, 0.030, 0.070", \
            "0.050, 0.062, 0.110", \
            "0.140, 0.160, 0.230" \
          );
        }
        rise_transition (slew_first) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.02");
          values ("0.011, 0.031", "0.017, 0.043");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (slew_only) {
          values ("0.0010, 0.0014, 0.0030");
        }
        fall_power (scalar) {
          values ("0.0007");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
  }
}
