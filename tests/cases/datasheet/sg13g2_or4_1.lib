/* A static OR4 in the layout of the kit's Liberty, with output X and made-up figures. The
   standard point lies midway on both axes of every table. */

library (kitlike_typ_1p20V_25C) {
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
    index_1 ("0.02, 0.06");
    index_2 ("0.005, 0.015");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06");
    index_2 ("0.005, 0.015");
  }
  cell (sg13g2_or4_1) {
    area : 14.5152;
    cell_leakage_power : 125;
    pin (X) {
      direction : "output";
      function : "(A+B+C+D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.09, 0.11", \
          "0.1, 0.12" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.04, 0.06", \
          "0.045, 0.065" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.19, 0.21", \
          "0.2, 0.22" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.03, 0.05", \
          "0.035, 0.055" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
          "0.008, 0.01", \
          "0.012, 0.014" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
          "0.02, 0.022", \
          "0.024, 0.026" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.091, 0.111", \
          "0.101, 0.121" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.041, 0.061", \
          "0.046, 0.066" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.191, 0.211", \
          "0.201, 0.221" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.031, 0.051", \
          "0.036, 0.056" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ( \
          "0.009, 0.011", \
          "0.013, 0.015" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
          "0.021, 0.023", \
          "0.025, 0.027" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.092, 0.112", \
          "0.102, 0.122" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.042, 0.062", \
          "0.047, 0.067" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.192, 0.212", \
          "0.202, 0.222" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.032, 0.052", \
          "0.037, 0.057" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_2x2) {
          values ( \
          "0.01, 0.012", \
          "0.014, 0.016" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
          "0.022, 0.024", \
          "0.026, 0.028" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.093, 0.113", \
          "0.103, 0.123" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.043, 0.063", \
          "0.048, 0.068" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.193, 0.213", \
          "0.203, 0.223" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.033, 0.053", \
          "0.038, 0.058" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          values ( \
          "0.011, 0.013", \
          "0.015, 0.017" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
          "0.023, 0.025", \
          "0.027, 0.029" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0026;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00245;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0024;
    }
  }
}
