/* Test fixture in the format of our characterised libraries, with made-up figures */

library (lineslice_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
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
    cell_leakage_power : 2150;
    leakage_power () {
      value : 2480;
      when : "A&!Y";
    }
    leakage_power () {
      value : 1820;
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
            "0.0268323, 0.0500613, 0.0790975, 0.195243, 0.60175", \
            "0.037729, 0.061045, 0.09019, 0.20677, 0.6148", \
            "0.0595225, 0.0830125, 0.112375, 0.229825, 0.6409", \
            "0.132167, 0.156238, 0.186325, 0.306675, 0.7279", \
            "0.386425, 0.412525, 0.44515, 0.57565, 1.0324" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.021025, 0.052925, 0.0928, 0.2523, 0.81055", \
            "0.025375, 0.057275, 0.09715, 0.25665, 0.8149", \
            "0.034075, 0.065975, 0.10585, 0.26535, 0.8236", \
            "0.063075, 0.094975, 0.13485, 0.29435, 0.8526", \
            "0.164575, 0.196475, 0.23635, 0.39585, 0.9541" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.0223358, 0.040919, 0.064148, 0.157064, 0.48227", \
            "0.0319232, 0.050576, 0.073892, 0.167156, 0.49358", \
            "0.051098, 0.06989, 0.09338, 0.18734, 0.5162", \
            "0.115014, 0.13427, 0.15834, 0.25462, 0.5916", \
            "0.33872, 0.3596, 0.3857, 0.4901, 0.8555" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.01566, 0.03886, 0.06786, 0.18386, 0.58986", \
            "0.01914, 0.04234, 0.07134, 0.18734, 0.59334", \
            "0.0261, 0.0493, 0.0783, 0.1943, 0.6003", \
            "0.0493, 0.0725, 0.1015, 0.2175, 0.6235", \
            "0.1305, 0.1537, 0.1827, 0.2987, 0.7047" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.0015, 0.00158, 0.00168, 0.00208, 0.00348", \
            "0.00162, 0.0017, 0.0018, 0.0022, 0.0036", \
            "0.00186, 0.00194, 0.00204, 0.00244, 0.00384", \
            "0.00266, 0.00274, 0.00284, 0.00324, 0.00464", \
            "0.00546, 0.00554, 0.00564, 0.00604, 0.00744" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
          values ( \
            "0.00142, 0.00146, 0.00151, 0.00171, 0.00241", \
            "0.00151, 0.00155, 0.0016, 0.0018, 0.0025", \
            "0.00169, 0.00173, 0.00178, 0.00198, 0.00268", \
            "0.00229, 0.00233, 0.00238, 0.00258, 0.00328", \
            "0.00439, 0.00443, 0.00448, 0.00468, 0.00538" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00296;
      rise_capacitance : 0.00305;
      fall_capacitance : 0.00287;
    }
    pin (CK1) {
      direction : "input";
      capacitance : 0.00085;
    }
  }
}
