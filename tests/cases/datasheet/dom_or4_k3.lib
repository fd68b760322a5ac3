/* dom_or4_k3 trimmed to small tables, in the format of our characterised libraries, with
   made-up figures. Data inputs have rising tables only, CK has both edges. */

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
  cell (dom_or4_k3) {
    area : 29.0304;
    cell_leakage_power : 200;
    leakage_power () {
      value : 150;
      when : "!A&!B&!C&!D&!CK";
    }
    leakage_power () {
      value : 280;
      when : "!A&!B&!C&!D&CK";
    }
    leakage_power () {
      value : 190;
      when : "A&B&C&D&!CK";
    }
    leakage_power () {
      value : 180;
      when : "A&B&C&D&CK";
    }
    pin (Y) {
      direction : "output";
      function : "CK & (A|B|C|D)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.09, 0.11", \
          "0.12, 0.14" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.035, 0.065", \
          "0.039, 0.069" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
          "0.0114, 0.0134", \
          "0.0124, 0.0144" \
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
          "0.121, 0.141" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.036, 0.066", \
          "0.04, 0.07" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ( \
          "0.0115, 0.0135", \
          "0.0125, 0.0145" \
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
          "0.122, 0.142" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.037, 0.067", \
          "0.041, 0.071" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_2x2) {
          values ( \
          "0.0116, 0.0136", \
          "0.0126, 0.0146" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.093, 0.113", \
          "0.113, 0.133" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.035, 0.065", \
          "0.038, 0.068" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.284, 0.334", \
          "0.304, 0.354" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.085, 0.135", \
          "0.086, 0.136" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2x2) {
          values ( \
          "0.011, 0.012", \
          "0.0113, 0.0123" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
          "0.019, 0.0191", \
          "0.0188, 0.0189" \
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
          "0.123, 0.143" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.038, 0.068", \
          "0.042, 0.072" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          values ( \
          "0.0117, 0.0137", \
          "0.0127, 0.0147" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0024;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0022;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0023;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (CK) {
      direction : "input";
      capacitance : 0.0047;
    }
    pin (CK1) {
      direction : "input";
      capacitance : 0.0018;
    }
  }
}
