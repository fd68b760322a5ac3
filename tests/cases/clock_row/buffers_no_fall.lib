/* Test fixture: made-up buffers, the larger one without its fall_transition table; transitions are 2 ps + 0.05 * slew + c * load */

library (buffers_typ_1p20V_25C) {
  comment : "test fixture for tests/test_clock_row.tcl, its figures are made up";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.3, 1");
    index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.3, 1");
    index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
  }
  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0235, 0.048, 0.073, 0.123, 0.223", \
            "0.0325, 0.057, 0.082, 0.132, 0.232", \
            "0.0505, 0.075, 0.1, 0.15, 0.25", \
            "0.1105, 0.135, 0.16, 0.21, 0.31", \
            "0.3205, 0.345, 0.37, 0.42, 0.52" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.003, 0.0275, 0.0525, 0.1025, 0.2025", \
            "0.0045, 0.029, 0.054, 0.104, 0.204", \
            "0.0075, 0.032, 0.057, 0.107, 0.207", \
            "0.0175, 0.042, 0.067, 0.117, 0.217", \
            "0.0525, 0.077, 0.102, 0.152, 0.252" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0234, 0.043, 0.063, 0.103, 0.183", \
            "0.0324, 0.052, 0.072, 0.112, 0.192", \
            "0.0504, 0.07, 0.09, 0.13, 0.21", \
            "0.1104, 0.13, 0.15, 0.19, 0.27", \
            "0.3204, 0.34, 0.36, 0.4, 0.48" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0029, 0.0225, 0.0425, 0.0825, 0.1625", \
            "0.0044, 0.024, 0.044, 0.084, 0.164", \
            "0.0074, 0.027, 0.047, 0.087, 0.167", \
            "0.0174, 0.037, 0.057, 0.097, 0.177", \
            "0.0524, 0.072, 0.092, 0.132, 0.212" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (sg13g2_buf_4) {
    area : 14.5152;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.02325, 0.0355, 0.048, 0.073, 0.123", \
            "0.03225, 0.0445, 0.057, 0.082, 0.132", \
            "0.05025, 0.0625, 0.075, 0.1, 0.15", \
            "0.11025, 0.1225, 0.135, 0.16, 0.21", \
            "0.32025, 0.3325, 0.345, 0.37, 0.42" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.00275, 0.015, 0.0275, 0.0525, 0.1025", \
            "0.00425, 0.0165, 0.029, 0.054, 0.104", \
            "0.00725, 0.0195, 0.032, 0.057, 0.107", \
            "0.01725, 0.0295, 0.042, 0.067, 0.117", \
            "0.05225, 0.0645, 0.077, 0.102, 0.152" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.05, 0.1, 0.2, 0.4");
          values ( \
            "0.0232, 0.033, 0.043, 0.063, 0.103", \
            "0.0322, 0.042, 0.052, 0.072, 0.112", \
            "0.0502, 0.06, 0.07, 0.09, 0.13", \
            "0.1102, 0.12, 0.13, 0.15, 0.19", \
            "0.3202, 0.33, 0.34, 0.36, 0.4" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
