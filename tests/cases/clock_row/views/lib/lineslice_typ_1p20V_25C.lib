/* Test fixture in the format of our characterised libraries: a made-up clock driver whose tables are a + b * slew + c * load */

library (lineslice_typ_1p20V_25C) {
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
    cell_leakage_power : 900;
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
            "0.0145, 0.0175, 0.0245, 0.0365, 0.0625", \
            "0.022, 0.025, 0.032, 0.044, 0.07", \
            "0.037, 0.04, 0.047, 0.059, 0.085", \
            "0.0745, 0.0775, 0.0845, 0.0965, 0.1225", \
            "0.162, 0.165, 0.172, 0.184, 0.21" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0073, 0.0115, 0.0213, 0.0381, 0.0745", \
            "0.0088, 0.013, 0.0228, 0.0396, 0.076", \
            "0.0118, 0.016, 0.0258, 0.0426, 0.079", \
            "0.0193, 0.0235, 0.0333, 0.0501, 0.0865", \
            "0.0368, 0.041, 0.0508, 0.0676, 0.104" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0121, 0.0145, 0.0201, 0.0297, 0.0505", \
            "0.0196, 0.022, 0.0276, 0.0372, 0.058", \
            "0.0346, 0.037, 0.0426, 0.0522, 0.073", \
            "0.0721, 0.0745, 0.0801, 0.0897, 0.1105", \
            "0.1596, 0.162, 0.1676, 0.1772, 0.198" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0057, 0.009, 0.0167, 0.0299, 0.0585", \
            "0.0072, 0.0105, 0.0182, 0.0314, 0.06", \
            "0.0102, 0.0135, 0.0212, 0.0344, 0.063", \
            "0.0177, 0.021, 0.0287, 0.0419, 0.0705", \
            "0.0352, 0.0385, 0.0462, 0.0594, 0.088" \
          );
        }
      }
      internal_power () {
        related_pin : "PH1";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0303, 0.03045, 0.0308, 0.0314, 0.0327", \
            "0.0309, 0.03105, 0.0314, 0.032, 0.0333", \
            "0.0321, 0.03225, 0.0326, 0.0332, 0.0345", \
            "0.0351, 0.03525, 0.0356, 0.0362, 0.0375", \
            "0.0421, 0.04225, 0.0426, 0.0432, 0.0445" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0283, 0.02845, 0.0288, 0.0294, 0.0307", \
            "0.0289, 0.02905, 0.0294, 0.03, 0.0313", \
            "0.0301, 0.03025, 0.0306, 0.0312, 0.0325", \
            "0.0331, 0.03325, 0.0336, 0.0342, 0.0355", \
            "0.0401, 0.04025, 0.0406, 0.0412, 0.0425" \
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
            "0.0155, 0.0185, 0.0255, 0.0375, 0.0635", \
            "0.023, 0.026, 0.033, 0.045, 0.071", \
            "0.038, 0.041, 0.048, 0.06, 0.086", \
            "0.0755, 0.0785, 0.0855, 0.0975, 0.1235", \
            "0.163, 0.166, 0.173, 0.185, 0.211" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0083, 0.0125, 0.0223, 0.0391, 0.0755", \
            "0.0098, 0.014, 0.0238, 0.0406, 0.077", \
            "0.0128, 0.017, 0.0268, 0.0436, 0.08", \
            "0.0203, 0.0245, 0.0343, 0.0511, 0.0875", \
            "0.0378, 0.042, 0.0518, 0.0686, 0.105" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0131, 0.0155, 0.0211, 0.0307, 0.0515", \
            "0.0206, 0.023, 0.0286, 0.0382, 0.059", \
            "0.0356, 0.038, 0.0436, 0.0532, 0.074", \
            "0.0731, 0.0755, 0.0811, 0.0907, 0.1115", \
            "0.1606, 0.163, 0.1686, 0.1782, 0.199" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0067, 0.01, 0.0177, 0.0309, 0.0595", \
            "0.0082, 0.0115, 0.0192, 0.0324, 0.061", \
            "0.0112, 0.0145, 0.0222, 0.0354, 0.064", \
            "0.0187, 0.022, 0.0297, 0.0429, 0.0715", \
            "0.0362, 0.0395, 0.0472, 0.0604, 0.089" \
          );
        }
      }
      internal_power () {
        related_pin : "PH2";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0303, 0.03045, 0.0308, 0.0314, 0.0327", \
            "0.0309, 0.03105, 0.0314, 0.032, 0.0333", \
            "0.0321, 0.03225, 0.0326, 0.0332, 0.0345", \
            "0.0351, 0.03525, 0.0356, 0.0362, 0.0375", \
            "0.0421, 0.04225, 0.0426, 0.0432, 0.0445" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0283, 0.02845, 0.0288, 0.0294, 0.0307", \
            "0.0289, 0.02905, 0.0294, 0.03, 0.0313", \
            "0.0301, 0.03025, 0.0306, 0.0312, 0.0325", \
            "0.0331, 0.03325, 0.0336, 0.0342, 0.0355", \
            "0.0401, 0.04025, 0.0406, 0.0412, 0.0425" \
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
            "0.0165, 0.0195, 0.0265, 0.0385, 0.0645", \
            "0.024, 0.027, 0.034, 0.046, 0.072", \
            "0.039, 0.042, 0.049, 0.061, 0.087", \
            "0.0765, 0.0795, 0.0865, 0.0985, 0.1245", \
            "0.164, 0.167, 0.174, 0.186, 0.212" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0093, 0.0135, 0.0233, 0.0401, 0.0765", \
            "0.0108, 0.015, 0.0248, 0.0416, 0.078", \
            "0.0138, 0.018, 0.0278, 0.0446, 0.081", \
            "0.0213, 0.0255, 0.0353, 0.0521, 0.0885", \
            "0.0388, 0.043, 0.0528, 0.0696, 0.106" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0141, 0.0165, 0.0221, 0.0317, 0.0525", \
            "0.0216, 0.024, 0.0296, 0.0392, 0.06", \
            "0.0366, 0.039, 0.0446, 0.0542, 0.075", \
            "0.0741, 0.0765, 0.0821, 0.0917, 0.1125", \
            "0.1616, 0.164, 0.1696, 0.1792, 0.2" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0077, 0.011, 0.0187, 0.0319, 0.0605", \
            "0.0092, 0.0125, 0.0202, 0.0334, 0.062", \
            "0.0122, 0.0155, 0.0232, 0.0364, 0.065", \
            "0.0197, 0.023, 0.0307, 0.0439, 0.0725", \
            "0.0372, 0.0405, 0.0482, 0.0614, 0.09" \
          );
        }
      }
      internal_power () {
        related_pin : "PH3";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0303, 0.03045, 0.0308, 0.0314, 0.0327", \
            "0.0309, 0.03105, 0.0314, 0.032, 0.0333", \
            "0.0321, 0.03225, 0.0326, 0.0332, 0.0345", \
            "0.0351, 0.03525, 0.0356, 0.0362, 0.0375", \
            "0.0421, 0.04225, 0.0426, 0.0432, 0.0445" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.01, 0.025, 0.06, 0.12, 0.25");
          values ( \
            "0.0283, 0.02845, 0.0288, 0.0294, 0.0307", \
            "0.0289, 0.02905, 0.0294, 0.03, 0.0313", \
            "0.0301, 0.03025, 0.0306, 0.0312, 0.0325", \
            "0.0331, 0.03325, 0.0336, 0.0342, 0.0355", \
            "0.0401, 0.04025, 0.0406, 0.0412, 0.0425" \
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
  cell (doe_nor4_k3) {
    area : 47.1744;
    cell_leakage_power : 390;
    pin (CK) {
      direction : "input";
      capacitance : 0.00789;
    }
  }
}
