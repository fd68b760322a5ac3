/* Setup groups that the datasheet cannot read, one fault to a cell: an input without one,
   an input with two, a table over a load, a table that does not reach the standard slew,
   a setup with a falling table only, a setup on an input that the topology does not
   list and a hold beside a setup. The clock of no_setup has no max_transition. Made-up
   figures. */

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
  lu_table_template (setup_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.6");
    index_2 ("0.01, 0.04, 0.25");
  }
  lu_table_template (by_load_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.6");
    index_2 ("0.002, 0.01, 0.06");
  }
  cell (no_setup) {
    area : 41.7312;
    cell_leakage_power : 400;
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
      capacitance : 0.0017;
    }
    pin (CK) {
      direction : "input";
      capacitance : 0.0069;
    }
  }
  cell (two_setups) {
    area : 41.7312;
    cell_leakage_power : 400;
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
    pin (CK) {
      direction : "input";
      max_transition : 0.25;
      capacitance : 0.0069;
    }
  }
  cell (by_load) {
    area : 41.7312;
    cell_leakage_power : 400;
    pin (A) {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (by_load_3x3) {
          values ( \
          "-0.03, -0.042, -0.072", \
          "0.01, -0.003, -0.032", \
          "0.244, 0.226, 0.204" \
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
  cell (outside) {
    area : 41.7312;
    cell_leakage_power : 400;
    pin (A) {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          index_1 ("0.05, 0.1, 0.6");
          values ( \
          "-0.03, -0.042, -0.072", \
          "0.01, -0.003, -0.032", \
          "0.244, 0.226, 0.204" \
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
  cell (fall_constraint) {
    area : 41.7312;
    cell_leakage_power : 400;
    pin (A) {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        fall_constraint (setup_template_3x3) {
          values ( \
          "-0.03, -0.042, -0.072", \
          "0.01, -0.003, -0.032", \
          "0.244, 0.226, 0.204" \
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
  cell (unlisted) {
    area : 41.7312;
    cell_leakage_power : 400;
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
    pin (CK) {
      direction : "input";
      max_transition : 0.25;
      capacitance : 0.0069;
    }
  }
  cell (hold_too) {
    area : 41.7312;
    cell_leakage_power : 400;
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
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (setup_template_3x3) {
          values ( \
          "-0.03, -0.042, -0.072", \
          "0.01, -0.003, -0.032", \
          "0.244, 0.226, 0.204" \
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
