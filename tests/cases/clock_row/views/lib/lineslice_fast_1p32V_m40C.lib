/* Test fixture in the format of our characterised libraries: a made-up clock driver whose tables are a + b * slew + c * load */

library (lineslice_fast_1p32V_m40C) {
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
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
  }
  cell (clkdrv3) {
    area : 186.8832;
    cell_leakage_power : 675;
    pin (CK1) {
      direction : "output";
      function : "PH1";
      max_capacitance : 0.25;
      timing () {
        related_pin : "PH1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.010875, 0.013125, 0.018375, 0.027375, 0.046875", \
            "0.0165, 0.01875, 0.024, 0.033, 0.0525", \
            "0.02775, 0.03, 0.03525, 0.04425, 0.06375", \
            "0.055875, 0.058125, 0.063375, 0.072375, 0.091875", \
            "0.1215, 0.12375, 0.129, 0.138, 0.1575" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.005475, 0.008625, 0.015975, 0.028575, 0.055875", \
            "0.0066, 0.00975, 0.0171, 0.0297, 0.057", \
            "0.00885, 0.012, 0.01935, 0.03195, 0.05925", \
            "0.014475, 0.017625, 0.024975, 0.037575, 0.064875", \
            "0.0276, 0.03075, 0.0381, 0.0507, 0.078" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.009075, 0.010875, 0.015075, 0.022275, 0.037875", \
            "0.0147, 0.0165, 0.0207, 0.0279, 0.0435", \
            "0.02595, 0.02775, 0.03195, 0.03915, 0.05475", \
            "0.054075, 0.055875, 0.060075, 0.067275, 0.082875", \
            "0.1197, 0.1215, 0.1257, 0.1329, 0.1485" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.004275, 0.00675, 0.012525, 0.022425, 0.043875", \
            "0.0054, 0.007875, 0.01365, 0.02355, 0.045", \
            "0.00765, 0.010125, 0.0159, 0.0258, 0.04725", \
            "0.013275, 0.01575, 0.021525, 0.031425, 0.052875", \
            "0.0264, 0.028875, 0.03465, 0.04455, 0.066" \
          );
        }
      }
      internal_power () {
        related_pin : "PH1";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.022725, 0.022837, 0.0231, 0.02355, 0.024525", \
            "0.023175, 0.023287, 0.02355, 0.024, 0.024975", \
            "0.024075, 0.024188, 0.02445, 0.0249, 0.025875", \
            "0.026325, 0.026437, 0.0267, 0.02715, 0.028125", \
            "0.031575, 0.031687, 0.03195, 0.0324, 0.033375" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.021225, 0.021337, 0.0216, 0.02205, 0.023025", \
            "0.021675, 0.021788, 0.02205, 0.0225, 0.023475", \
            "0.022575, 0.022687, 0.02295, 0.0234, 0.024375", \
            "0.024825, 0.024938, 0.0252, 0.02565, 0.026625", \
            "0.030075, 0.030187, 0.03045, 0.0309, 0.031875" \
          );
        }
      }
    }
    pin (CK2) {
      direction : "output";
      function : "PH2";
      max_capacitance : 0.25;
      timing () {
        related_pin : "PH2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.011625, 0.013875, 0.019125, 0.028125, 0.047625", \
            "0.01725, 0.0195, 0.02475, 0.03375, 0.05325", \
            "0.0285, 0.03075, 0.036, 0.045, 0.0645", \
            "0.056625, 0.058875, 0.064125, 0.073125, 0.092625", \
            "0.12225, 0.1245, 0.12975, 0.13875, 0.15825" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.006225, 0.009375, 0.016725, 0.029325, 0.056625", \
            "0.00735, 0.0105, 0.01785, 0.03045, 0.05775", \
            "0.0096, 0.01275, 0.0201, 0.0327, 0.06", \
            "0.015225, 0.018375, 0.025725, 0.038325, 0.065625", \
            "0.02835, 0.0315, 0.03885, 0.05145, 0.07875" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.009825, 0.011625, 0.015825, 0.023025, 0.038625", \
            "0.01545, 0.01725, 0.02145, 0.02865, 0.04425", \
            "0.0267, 0.0285, 0.0327, 0.0399, 0.0555", \
            "0.054825, 0.056625, 0.060825, 0.068025, 0.083625", \
            "0.12045, 0.12225, 0.12645, 0.13365, 0.14925" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.005025, 0.0075, 0.013275, 0.023175, 0.044625", \
            "0.00615, 0.008625, 0.0144, 0.0243, 0.04575", \
            "0.0084, 0.010875, 0.01665, 0.02655, 0.048", \
            "0.014025, 0.0165, 0.022275, 0.032175, 0.053625", \
            "0.02715, 0.029625, 0.0354, 0.0453, 0.06675" \
          );
        }
      }
      internal_power () {
        related_pin : "PH2";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.022725, 0.022837, 0.0231, 0.02355, 0.024525", \
            "0.023175, 0.023287, 0.02355, 0.024, 0.024975", \
            "0.024075, 0.024188, 0.02445, 0.0249, 0.025875", \
            "0.026325, 0.026437, 0.0267, 0.02715, 0.028125", \
            "0.031575, 0.031687, 0.03195, 0.0324, 0.033375" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.021225, 0.021337, 0.0216, 0.02205, 0.023025", \
            "0.021675, 0.021788, 0.02205, 0.0225, 0.023475", \
            "0.022575, 0.022687, 0.02295, 0.0234, 0.024375", \
            "0.024825, 0.024938, 0.0252, 0.02565, 0.026625", \
            "0.030075, 0.030187, 0.03045, 0.0309, 0.031875" \
          );
        }
      }
    }
    pin (CK3) {
      direction : "output";
      function : "PH3";
      max_capacitance : 0.25;
      timing () {
        related_pin : "PH3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.012375, 0.014625, 0.019875, 0.028875, 0.048375", \
            "0.018, 0.02025, 0.0255, 0.0345, 0.054", \
            "0.02925, 0.0315, 0.03675, 0.04575, 0.06525", \
            "0.057375, 0.059625, 0.064875, 0.073875, 0.093375", \
            "0.123, 0.12525, 0.1305, 0.1395, 0.159" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.006975, 0.010125, 0.017475, 0.030075, 0.057375", \
            "0.0081, 0.01125, 0.0186, 0.0312, 0.0585", \
            "0.01035, 0.0135, 0.02085, 0.03345, 0.06075", \
            "0.015975, 0.019125, 0.026475, 0.039075, 0.066375", \
            "0.0291, 0.03225, 0.0396, 0.0522, 0.0795" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.010575, 0.012375, 0.016575, 0.023775, 0.039375", \
            "0.0162, 0.018, 0.0222, 0.0294, 0.045", \
            "0.02745, 0.02925, 0.03345, 0.04065, 0.05625", \
            "0.055575, 0.057375, 0.061575, 0.068775, 0.084375", \
            "0.1212, 0.123, 0.1272, 0.1344, 0.15" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.005775, 0.00825, 0.014025, 0.023925, 0.045375", \
            "0.0069, 0.009375, 0.01515, 0.02505, 0.0465", \
            "0.00915, 0.011625, 0.0174, 0.0273, 0.04875", \
            "0.014775, 0.01725, 0.023025, 0.032925, 0.054375", \
            "0.0279, 0.030375, 0.03615, 0.04605, 0.0675" \
          );
        }
      }
      internal_power () {
        related_pin : "PH3";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.022725, 0.022837, 0.0231, 0.02355, 0.024525", \
            "0.023175, 0.023287, 0.02355, 0.024, 0.024975", \
            "0.024075, 0.024188, 0.02445, 0.0249, 0.025875", \
            "0.026325, 0.026437, 0.0267, 0.02715, 0.028125", \
            "0.031575, 0.031687, 0.03195, 0.0324, 0.033375" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.021225, 0.021337, 0.0216, 0.02205, 0.023025", \
            "0.021675, 0.021788, 0.02205, 0.0225, 0.023475", \
            "0.022575, 0.022687, 0.02295, 0.0234, 0.024375", \
            "0.024825, 0.024938, 0.0252, 0.02565, 0.026625", \
            "0.030075, 0.030187, 0.03045, 0.0309, 0.031875" \
          );
        }
      }
    }
    pin (PH1) {
      direction : "input";
      capacitance : 0.0069;
    }
    pin (PH2) {
      direction : "input";
      capacitance : 0.007;
    }
    pin (PH3) {
      direction : "input";
      capacitance : 0.0071;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0009;
    }
  }
}
