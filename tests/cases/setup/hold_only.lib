/* setup check test library: pin A has a hold group to CK and no setup group */
library (lineslice_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010, 0.040, 0.250");
    index_2 ("0.010, 0.040, 0.250");
  }
  cell (doe_nor4_k3) {
    area : 40.0;
    pin (A) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          values ("0.050, 0.052, 0.060", \
                  "0.048, 0.051, 0.058", \
                  "0.040, 0.043, 0.049");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0030;
    }
    pin (Y) {
      direction : output;
      function : "CK & !(A|B|C|D)";
    }
  }
}
