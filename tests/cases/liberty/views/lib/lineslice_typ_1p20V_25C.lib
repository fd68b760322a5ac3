/* Test fixture in the format of our characterised libraries, with made-up figures */

library (lineslice_typ_1p20V_25C) {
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
    cell_leakage_power : 95;
    leakage_power () {
      value : 110;
      when : "A&!Y";
    }
    leakage_power () {
      value : 80;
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
            "0.018505, 0.034525, 0.05455, 0.13465, 0.415", \
            "0.02602, 0.0421, 0.0622, 0.1426, 0.424", \
            "0.04105, 0.05725, 0.0775, 0.1585, 0.442", \
            "0.09115, 0.10775, 0.1285, 0.2115, 0.502", \
            "0.2665, 0.2845, 0.307, 0.397, 0.712" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.0145, 0.0365, 0.064, 0.174, 0.559", \
            "0.0175, 0.0395, 0.067, 0.177, 0.562", \
            "0.0235, 0.0455, 0.073, 0.183, 0.568", \
            "0.0435, 0.0655, 0.093, 0.203, 0.588", \
            "0.1135, 0.1355, 0.163, 0.273, 0.658" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.015404, 0.02822, 0.04424, 0.10832, 0.3326", \
            "0.022016, 0.03488, 0.05096, 0.11528, 0.3404", \
            "0.03524, 0.0482, 0.0644, 0.1292, 0.356", \
            "0.07932, 0.0926, 0.1092, 0.1756, 0.408", \
            "0.2336, 0.248, 0.266, 0.338, 0.59" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.0108, 0.0268, 0.0468, 0.1268, 0.4068", \
            "0.0132, 0.0292, 0.0492, 0.1292, 0.4092", \
            "0.018, 0.034, 0.054, 0.134, 0.414", \
            "0.034, 0.05, 0.07, 0.15, 0.43", \
            "0.09, 0.106, 0.126, 0.206, 0.486" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.0018, 0.00188, 0.00198, 0.00238, 0.00378", \
            "0.00192, 0.002, 0.0021, 0.0025, 0.0039", \
            "0.00216, 0.00224, 0.00234, 0.00274, 0.00414", \
            "0.00296, 0.00304, 0.00314, 0.00354, 0.00494", \
            "0.00576, 0.00584, 0.00594, 0.00634, 0.00774" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.00172, 0.00176, 0.00181, 0.00201, 0.00271", \
            "0.00181, 0.00185, 0.0019, 0.0021, 0.0028", \
            "0.00199, 0.00203, 0.00208, 0.00228, 0.00298", \
            "0.00259, 0.00263, 0.00268, 0.00288, 0.00358", \
            "0.00469, 0.00473, 0.00478, 0.00498, 0.00568" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
      rise_capacitance : 0.00318;
      fall_capacitance : 0.00302;
    }
    pin (CK1) {
      direction : "input";
      capacitance : 0.00085;
    }
  }
}
