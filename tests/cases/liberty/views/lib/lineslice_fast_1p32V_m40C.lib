/* Test fixture in the format of our characterised libraries, with made-up figures */

library (lineslice_fast_1p32V_m40C) {
  comment : "test fixture for tests/test_datasheet.tcl, its figures are made up";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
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
    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.3, 1");
    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
  }
  cell (inv_1) {
    area : 7.2576;
    cell_leakage_power : 12.5;
    leakage_power () {
      value : 14.5;
      when : "A&!Y";
    }
    leakage_power () {
      value : 10.5;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.0138788, 0.0258938, 0.0409125, 0.100988, 0.31125", \
            "0.019515, 0.031575, 0.04665, 0.10695, 0.318", \
            "0.0307875, 0.0429375, 0.058125, 0.118875, 0.3315", \
            "0.0683625, 0.0808125, 0.096375, 0.158625, 0.3765", \
            "0.199875, 0.213375, 0.23025, 0.29775, 0.534" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.010875, 0.027375, 0.048, 0.1305, 0.41925", \
            "0.013125, 0.029625, 0.05025, 0.13275, 0.4215", \
            "0.017625, 0.034125, 0.05475, 0.13725, 0.426", \
            "0.032625, 0.049125, 0.06975, 0.15225, 0.441", \
            "0.085125, 0.101625, 0.12225, 0.20475, 0.4935" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.011553, 0.021165, 0.03318, 0.08124, 0.24945", \
            "0.016512, 0.02616, 0.03822, 0.08646, 0.2553", \
            "0.02643, 0.03615, 0.0483, 0.0969, 0.267", \
            "0.05949, 0.06945, 0.0819, 0.1317, 0.306", \
            "0.1752, 0.186, 0.1995, 0.2535, 0.4425" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.0081, 0.0201, 0.0351, 0.0951, 0.3051", \
            "0.0099, 0.0219, 0.0369, 0.0969, 0.3069", \
            "0.0135, 0.0255, 0.0405, 0.1005, 0.3105", \
            "0.0255, 0.0375, 0.0525, 0.1125, 0.3225", \
            "0.0675, 0.0795, 0.0945, 0.1545, 0.3645" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.0022, 0.00228, 0.00238, 0.00278, 0.00418", \
            "0.00232, 0.0024, 0.0025, 0.0029, 0.0043", \
            "0.00256, 0.00264, 0.00274, 0.00314, 0.00454", \
            "0.00336, 0.00344, 0.00354, 0.00394, 0.00534", \
            "0.00616, 0.00624, 0.00634, 0.00674, 0.00814" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.00212, 0.00216, 0.00221, 0.00241, 0.00311", \
            "0.00221, 0.00225, 0.0023, 0.0025, 0.0032", \
            "0.00239, 0.00243, 0.00248, 0.00268, 0.00338", \
            "0.00299, 0.00303, 0.00308, 0.00328, 0.00398", \
            "0.00509, 0.00513, 0.00518, 0.00538, 0.00608" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00322;
      rise_capacitance : 0.00331;
      fall_capacitance : 0.00313;
    }
    pin (CK1) {
      direction : "input";
      capacitance : 0.00085;
    }
  }
}
