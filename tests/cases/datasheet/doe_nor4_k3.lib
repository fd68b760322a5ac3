/* doe_nor4_k3 trimmed to small tables, in the format of our characterised libraries, with
   made-up figures. Data inputs have falling tables only and a setup to CK, CK has both
   edges. B gives its own setup indices, so the standard point lies off both of its axes. */

library (lineslice_typ_1p20V_25C) {
  comment : "test case for tests/test_datasheet.tcl, its figures are made up";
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.1");
    index_2 ("0.01, 0.025");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.1");
    index_2 ("0.01, 0.025");
  }
  lu_table_template (setup_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.6");
    index_2 ("0.01, 0.04, 0.25");
  }
  cell (doe_nor4_k3) {
    area : 41.7312;
    cell_leakage_power : 400;
    leakage_power () {
      value : 350;
      when : "!A&!B&!C&!D&!CK";
    }
    leakage_power () {
      value : 430;
      when : "!A&!B&!C&!D&CK";
    }
    pin (Y) {
      direction : "output";
      function : "CK & !(A|B|C|D)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          values ( \
          "0.27, 0.29", \
          "0.28, 0.30" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.072, 0.12", \
          "0.073, 0.121" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_2x2) {
          values ( \
          "0.0153, 0.0156", \
          "0.0162, 0.0165" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          values ( \
          "0.271, 0.291", \
          "0.281, 0.301" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.074, 0.122", \
          "0.075, 0.123" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (energy_2x2) {
          values ( \
          "0.0154, 0.0157", \
          "0.0163, 0.0166" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          values ( \
          "0.272, 0.292", \
          "0.282, 0.302" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.076, 0.124", \
          "0.077, 0.125" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        fall_power (energy_2x2) {
          values ( \
          "0.0155, 0.0158", \
          "0.0164, 0.0167" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.102, 0.118", \
          "0.107, 0.123" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.029, 0.055", \
          "0.031, 0.057" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.312, 0.362", \
          "0.332, 0.382" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.07, 0.12", \
          "0.071, 0.121" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2x2) {
          values ( \
          "0.0125, 0.0135", \
          "0.0128, 0.0138" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
          "0.0175, 0.0176", \
          "0.0173, 0.0174" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          values ( \
          "0.273, 0.293", \
          "0.283, 0.303" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.078, 0.126", \
          "0.079, 0.127" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (energy_2x2) {
          values ( \
          "0.0156, 0.0159", \
          "0.0165, 0.0168" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          values ( \
          "-0.03, -0.042, -0.072", \
          "0.01, -0.003, -0.032", \
          "0.244, 0.226, 0.204" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0016;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          index_1 ("0.01, 0.1, 0.6");
          index_2 ("0.01, 0.07, 0.25");
          values ( \
          "-0.02, -0.04, -0.08", \
          "0.01, -0.004, -0.05", \
          "0.25, 0.22, 0.2" \
          );
        }
      }
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0018;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          values ( \
          "-0.024, -0.036, -0.066", \
          "0.016, 0.003, -0.026", \
          "0.25, 0.232, 0.21" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          values ( \
          "-0.031, -0.043, -0.073", \
          "0.009, -0.004, -0.033", \
          "0.243, 0.225, 0.203" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      max_transition : 0.25;
      capacitance : 0.0069;
    }
  }
}
