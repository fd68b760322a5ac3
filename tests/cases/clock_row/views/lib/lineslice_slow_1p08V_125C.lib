/* Test fixture in the format of our characterised libraries: a made-up clock driver whose tables are a + b * slew + c * load */

library (lineslice_slow_1p08V_125C) {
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
    cell_leakage_power : 1350;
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
            "0.02175, 0.02625, 0.03675, 0.05475, 0.09375", \
            "0.033, 0.0375, 0.048, 0.066, 0.105", \
            "0.0555, 0.06, 0.0705, 0.0885, 0.1275", \
            "0.11175, 0.11625, 0.12675, 0.14475, 0.18375", \
            "0.243, 0.2475, 0.258, 0.276, 0.315" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.01095, 0.01725, 0.03195, 0.05715, 0.11175", \
            "0.0132, 0.0195, 0.0342, 0.0594, 0.114", \
            "0.0177, 0.024, 0.0387, 0.0639, 0.1185", \
            "0.02895, 0.03525, 0.04995, 0.07515, 0.12975", \
            "0.0552, 0.0615, 0.0762, 0.1014, 0.156" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.01815, 0.02175, 0.03015, 0.04455, 0.07575", \
            "0.0294, 0.033, 0.0414, 0.0558, 0.087", \
            "0.0519, 0.0555, 0.0639, 0.0783, 0.1095", \
            "0.10815, 0.11175, 0.12015, 0.13455, 0.16575", \
            "0.2394, 0.243, 0.2514, 0.2658, 0.297" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.00855, 0.0135, 0.02505, 0.04485, 0.08775", \
            "0.0108, 0.01575, 0.0273, 0.0471, 0.09", \
            "0.0153, 0.02025, 0.0318, 0.0516, 0.0945", \
            "0.02655, 0.0315, 0.04305, 0.06285, 0.10575", \
            "0.0528, 0.05775, 0.0693, 0.0891, 0.132" \
          );
        }
      }
      internal_power () {
        related_pin : "PH1";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.04545, 0.045675, 0.0462, 0.0471, 0.04905", \
            "0.04635, 0.046575, 0.0471, 0.048, 0.04995", \
            "0.04815, 0.048375, 0.0489, 0.0498, 0.05175", \
            "0.05265, 0.052875, 0.0534, 0.0543, 0.05625", \
            "0.06315, 0.063375, 0.0639, 0.0648, 0.06675" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.04245, 0.042675, 0.0432, 0.0441, 0.04605", \
            "0.04335, 0.043575, 0.0441, 0.045, 0.04695", \
            "0.04515, 0.045375, 0.0459, 0.0468, 0.04875", \
            "0.04965, 0.049875, 0.0504, 0.0513, 0.05325", \
            "0.06015, 0.060375, 0.0609, 0.0618, 0.06375" \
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
            "0.02325, 0.02775, 0.03825, 0.05625, 0.09525", \
            "0.0345, 0.039, 0.0495, 0.0675, 0.1065", \
            "0.057, 0.0615, 0.072, 0.09, 0.129", \
            "0.11325, 0.11775, 0.12825, 0.14625, 0.18525", \
            "0.2445, 0.249, 0.2595, 0.2775, 0.3165" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.01245, 0.01875, 0.03345, 0.05865, 0.11325", \
            "0.0147, 0.021, 0.0357, 0.0609, 0.1155", \
            "0.0192, 0.0255, 0.0402, 0.0654, 0.12", \
            "0.03045, 0.03675, 0.05145, 0.07665, 0.13125", \
            "0.0567, 0.063, 0.0777, 0.1029, 0.1575" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.01965, 0.02325, 0.03165, 0.04605, 0.07725", \
            "0.0309, 0.0345, 0.0429, 0.0573, 0.0885", \
            "0.0534, 0.057, 0.0654, 0.0798, 0.111", \
            "0.10965, 0.11325, 0.12165, 0.13605, 0.16725", \
            "0.2409, 0.2445, 0.2529, 0.2673, 0.2985" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.01005, 0.015, 0.02655, 0.04635, 0.08925", \
            "0.0123, 0.01725, 0.0288, 0.0486, 0.0915", \
            "0.0168, 0.02175, 0.0333, 0.0531, 0.096", \
            "0.02805, 0.033, 0.04455, 0.06435, 0.10725", \
            "0.0543, 0.05925, 0.0708, 0.0906, 0.1335" \
          );
        }
      }
      internal_power () {
        related_pin : "PH2";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.04545, 0.045675, 0.0462, 0.0471, 0.04905", \
            "0.04635, 0.046575, 0.0471, 0.048, 0.04995", \
            "0.04815, 0.048375, 0.0489, 0.0498, 0.05175", \
            "0.05265, 0.052875, 0.0534, 0.0543, 0.05625", \
            "0.06315, 0.063375, 0.0639, 0.0648, 0.06675" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.04245, 0.042675, 0.0432, 0.0441, 0.04605", \
            "0.04335, 0.043575, 0.0441, 0.045, 0.04695", \
            "0.04515, 0.045375, 0.0459, 0.0468, 0.04875", \
            "0.04965, 0.049875, 0.0504, 0.0513, 0.05325", \
            "0.06015, 0.060375, 0.0609, 0.0618, 0.06375" \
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
            "0.02475, 0.02925, 0.03975, 0.05775, 0.09675", \
            "0.036, 0.0405, 0.051, 0.069, 0.108", \
            "0.0585, 0.063, 0.0735, 0.0915, 0.1305", \
            "0.11475, 0.11925, 0.12975, 0.14775, 0.18675", \
            "0.246, 0.2505, 0.261, 0.279, 0.318" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.01395, 0.02025, 0.03495, 0.06015, 0.11475", \
            "0.0162, 0.0225, 0.0372, 0.0624, 0.117", \
            "0.0207, 0.027, 0.0417, 0.0669, 0.1215", \
            "0.03195, 0.03825, 0.05295, 0.07815, 0.13275", \
            "0.0582, 0.0645, 0.0792, 0.1044, 0.159" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.02115, 0.02475, 0.03315, 0.04755, 0.07875", \
            "0.0324, 0.036, 0.0444, 0.0588, 0.09", \
            "0.0549, 0.0585, 0.0669, 0.0813, 0.1125", \
            "0.11115, 0.11475, 0.12315, 0.13755, 0.16875", \
            "0.2424, 0.246, 0.2544, 0.2688, 0.3" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.01155, 0.0165, 0.02805, 0.04785, 0.09075", \
            "0.0138, 0.01875, 0.0303, 0.0501, 0.093", \
            "0.0183, 0.02325, 0.0348, 0.0546, 0.0975", \
            "0.02955, 0.0345, 0.04605, 0.06585, 0.10875", \
            "0.0558, 0.06075, 0.0723, 0.0921, 0.135" \
          );
        }
      }
      internal_power () {
        related_pin : "PH3";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.04545, 0.045675, 0.0462, 0.0471, 0.04905", \
            "0.04635, 0.046575, 0.0471, 0.048, 0.04995", \
            "0.04815, 0.048375, 0.0489, 0.0498, 0.05175", \
            "0.05265, 0.052875, 0.0534, 0.0543, 0.05625", \
            "0.06315, 0.063375, 0.0639, 0.0648, 0.06675" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.04245, 0.042675, 0.0432, 0.0441, 0.04605", \
            "0.04335, 0.043575, 0.0441, 0.045, 0.04695", \
            "0.04515, 0.045375, 0.0459, 0.0468, 0.04875", \
            "0.04965, 0.049875, 0.0504, 0.0513, 0.05325", \
            "0.06015, 0.060375, 0.0609, 0.0618, 0.06375" \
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
