/* A static NOR4 in the layout of the kit's Liberty, with made-up figures. The standard
   point lies midway on both axes of every table. */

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
  cell (sg13g2_nor4_1) {
    area : 10.8864;
    cell_leakage_power : 100;
    pin (Y) {
      direction : "output";
      function : "!(A+B+C+D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.15, 0.19", \
          "0.17, 0.21" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.08, 0.12", \
          "0.09, 0.13" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.05, 0.07", \
          "0.06, 0.08" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.04, 0.06", \
          "0.045, 0.065" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.151, 0.191", \
          "0.171, 0.211" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.081, 0.121", \
          "0.091, 0.131" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.051, 0.071", \
          "0.061, 0.081" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.041, 0.061", \
          "0.046, 0.066" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.152, 0.192", \
          "0.172, 0.212" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.082, 0.122", \
          "0.092, 0.132" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.052, 0.072", \
          "0.062, 0.082" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.042, 0.062", \
          "0.047, 0.067" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.153, 0.193", \
          "0.173, 0.213" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.083, 0.123", \
          "0.093, 0.133" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.053, 0.073", \
          "0.063, 0.083" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.043, 0.063", \
          "0.048, 0.068" \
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
          "0.003, 0.004", \
          "0.005, 0.006" \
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
          "0.004, 0.005", \
          "0.006, 0.007" \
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
          "0.005, 0.006", \
          "0.007, 0.008" \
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
          "0.006, 0.007", \
          "0.008, 0.009" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0029;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0028;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0027;
    }
  }
}
