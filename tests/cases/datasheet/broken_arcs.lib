/* Arcs with one edge: falling tables timed on the input's rise, which the datasheet sets
   out, falling tables timed on the input's fall, and a rising edge without a transition
   table, which it cannot. Made-up figures. */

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
  cell (fall_only) {
    area : 7.2576;
    cell_leakage_power : 95;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          values ( \
          "0.05, 0.06", \
          "0.06, 0.07" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.04, 0.05", \
          "0.05, 0.06" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_2x2) {
          values ( \
          "0.002, 0.0021", \
          "0.0021, 0.0022" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (fall_on_fall) {
    area : 7.2576;
    cell_leakage_power : 95;
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          values ( \
          "0.05, 0.06", \
          "0.06, 0.07" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.04, 0.05", \
          "0.05, 0.06" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_2x2) {
          values ( \
          "0.002, 0.0021", \
          "0.0021, 0.0022" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (uneven) {
    area : 7.2576;
    cell_leakage_power : 95;
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.05, 0.06", \
          "0.06, 0.07" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
          "0.002, 0.0021", \
          "0.0021, 0.0022" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
