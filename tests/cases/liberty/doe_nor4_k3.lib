/* doe_nor4_k3 at typ as char wrote it from the schematic of its first sizing, before the slice was drawn */
library (lineslice_typ_1p20V_25C) {
  comment : "test fixture for tests/test_liberty.tcl";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.005;
  default_input_pin_cap : 0.005;
  default_output_pin_cap : 0;
  default_max_transition : 0.6;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  operating_conditions (lineslice_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : lineslice_typ_1p20V_25C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
    index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
    index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
  }
  lu_table_template (setup_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.010, 0.100, 0.600");
    index_2 ("0.010, 0.040, 0.250");
  }
  cell (doe_nor4_k3) {
    area : 41.7312;
    cell_leakage_power : 403.478;
    leakage_power () {
      value : 355.684;
      when : "!A&!B&!C&!D&!CK";
    }
    leakage_power () {
      value : 429.099;
      when : "!A&!B&!C&!D&CK";
    }
    leakage_power () {
      value : 394;
      when : "!A&!B&!C&D&!CK";
    }
    leakage_power () {
      value : 387.74;
      when : "!A&!B&!C&D&CK";
    }
    leakage_power () {
      value : 394;
      when : "!A&!B&C&!D&!CK";
    }
    leakage_power () {
      value : 387.74;
      when : "!A&!B&C&!D&CK";
    }
    leakage_power () {
      value : 393.432;
      when : "!A&!B&C&D&!CK";
    }
    leakage_power () {
      value : 412.017;
      when : "!A&!B&C&D&CK";
    }
    leakage_power () {
      value : 394;
      when : "!A&B&!C&!D&!CK";
    }
    leakage_power () {
      value : 387.74;
      when : "!A&B&!C&!D&CK";
    }
    leakage_power () {
      value : 393.432;
      when : "!A&B&!C&D&!CK";
    }
    leakage_power () {
      value : 412.017;
      when : "!A&B&!C&D&CK";
    }
    leakage_power () {
      value : 393.432;
      when : "!A&B&C&!D&!CK";
    }
    leakage_power () {
      value : 412.017;
      when : "!A&B&C&!D&CK";
    }
    leakage_power () {
      value : 392.456;
      when : "!A&B&C&D&!CK";
    }
    leakage_power () {
      value : 436.294;
      when : "!A&B&C&D&CK";
    }
    leakage_power () {
      value : 394;
      when : "A&!B&!C&!D&!CK";
    }
    leakage_power () {
      value : 387.74;
      when : "A&!B&!C&!D&CK";
    }
    leakage_power () {
      value : 393.432;
      when : "A&!B&!C&D&!CK";
    }
    leakage_power () {
      value : 412.017;
      when : "A&!B&!C&D&CK";
    }
    leakage_power () {
      value : 393.432;
      when : "A&!B&C&!D&!CK";
    }
    leakage_power () {
      value : 412.017;
      when : "A&!B&C&!D&CK";
    }
    leakage_power () {
      value : 392.456;
      when : "A&!B&C&D&!CK";
    }
    leakage_power () {
      value : 436.294;
      when : "A&!B&C&D&CK";
    }
    leakage_power () {
      value : 393.432;
      when : "A&B&!C&!D&!CK";
    }
    leakage_power () {
      value : 412.017;
      when : "A&B&!C&!D&CK";
    }
    leakage_power () {
      value : 392.456;
      when : "A&B&!C&D&!CK";
    }
    leakage_power () {
      value : 436.294;
      when : "A&B&!C&D&CK";
    }
    leakage_power () {
      value : 392.456;
      when : "A&B&C&!D&!CK";
    }
    leakage_power () {
      value : 436.294;
      when : "A&B&C&!D&CK";
    }
    leakage_power () {
      value : 391.303;
      when : "A&B&C&D&!CK";
    }
    leakage_power () {
      value : 460.571;
      when : "A&B&C&D&CK";
    }
    pin (A) {
      direction : input;
      max_transition : 0.6;
      capacitance : 0.00167783;
      rise_capacitance : 0.00166661;
      fall_capacitance : 0.00168904;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          index_1 ("0.010, 0.100, 0.600");
          index_2 ("0.010, 0.040, 0.250");
          values ( \
            "-0.0300354, -0.042513, -0.0718079", \
            "0.00992839, -0.00274862, -0.0320841", \
            "0.243945, 0.226198, 0.204167" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 0.6;
      capacitance : 0.00167783;
      rise_capacitance : 0.00166661;
      fall_capacitance : 0.00168904;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          index_1 ("0.010, 0.100, 0.600");
          index_2 ("0.010, 0.040, 0.250");
          values ( \
            "-0.0300354, -0.042513, -0.0718079", \
            "0.00992839, -0.00274862, -0.0320841", \
            "0.243945, 0.226198, 0.204167" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      max_transition : 0.6;
      capacitance : 0.00167783;
      rise_capacitance : 0.00166661;
      fall_capacitance : 0.00168904;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          index_1 ("0.010, 0.100, 0.600");
          index_2 ("0.010, 0.040, 0.250");
          values ( \
            "-0.0300354, -0.042513, -0.0718079", \
            "0.00992839, -0.00274862, -0.0320841", \
            "0.243945, 0.226198, 0.204167" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 0.6;
      capacitance : 0.00167783;
      rise_capacitance : 0.00166661;
      fall_capacitance : 0.00168904;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (setup_template_3x3) {
          index_1 ("0.010, 0.100, 0.600");
          index_2 ("0.010, 0.040, 0.250");
          values ( \
            "-0.0300354, -0.042513, -0.0718079", \
            "0.00992839, -0.00274862, -0.0320841", \
            "0.243945, 0.226198, 0.204167" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      max_transition : 0.25;
      capacitance : 0.00688035;
      rise_capacitance : 0.00701989;
      fall_capacitance : 0.00674081;
    }
    pin (Y) {
      direction : output;
      function : "CK & !(A|B|C|D)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.222318, 0.236678, 0.256203, 0.304579, 0.40515", \
            "0.236048, 0.250415, 0.269936, 0.318307, 0.418892", \
            "0.265253, 0.279611, 0.29913, 0.347493, 0.448081", \
            "0.334211, 0.348567, 0.368082, 0.416428, 0.516999", \
            "0.466565, 0.480939, 0.500464, 0.548803, 0.649348" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0442674, 0.0551481, 0.0722226, 0.123678, 0.249631", \
            "0.0442897, 0.0551553, 0.0722238, 0.123666, 0.249632", \
            "0.0442642, 0.0551463, 0.0722219, 0.12368, 0.249629", \
            "0.0442622, 0.0551454, 0.0722222, 0.123684, 0.249632", \
            "0.0443887, 0.0552496, 0.0723161, 0.123736, 0.249658" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0142369, 0.0142706, 0.0143611, 0.014621, 0.0150319", \
            "0.0143935, 0.0144272, 0.0145172, 0.0147764, 0.0151898", \
            "0.0152766, 0.0153102, 0.0153998, 0.0156578, 0.0160715", \
            "0.0179465, 0.0179799, 0.0180689, 0.0183229, 0.0187319", \
            "0.0235994, 0.0236308, 0.0237179, 0.0239651, 0.0243663" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.222318, 0.236678, 0.256203, 0.304579, 0.40515", \
            "0.236048, 0.250415, 0.269936, 0.318307, 0.418892", \
            "0.265253, 0.279611, 0.29913, 0.347493, 0.448081", \
            "0.334211, 0.348567, 0.368082, 0.416428, 0.516999", \
            "0.466565, 0.480939, 0.500464, 0.548803, 0.649348" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0442674, 0.0551481, 0.0722226, 0.123678, 0.249631", \
            "0.0442897, 0.0551553, 0.0722238, 0.123666, 0.249632", \
            "0.0442642, 0.0551463, 0.0722219, 0.12368, 0.249629", \
            "0.0442622, 0.0551454, 0.0722222, 0.123684, 0.249632", \
            "0.0443887, 0.0552496, 0.0723161, 0.123736, 0.249658" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (energy_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0142369, 0.0142706, 0.0143611, 0.014621, 0.0150319", \
            "0.0143935, 0.0144272, 0.0145172, 0.0147764, 0.0151898", \
            "0.0152766, 0.0153102, 0.0153998, 0.0156578, 0.0160715", \
            "0.0179465, 0.0179799, 0.0180689, 0.0183229, 0.0187319", \
            "0.0235994, 0.0236308, 0.0237179, 0.0239651, 0.0243663" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.222318, 0.236678, 0.256203, 0.304579, 0.40515", \
            "0.236048, 0.250415, 0.269936, 0.318307, 0.418892", \
            "0.265253, 0.279611, 0.29913, 0.347493, 0.448081", \
            "0.334211, 0.348567, 0.368082, 0.416428, 0.516999", \
            "0.466565, 0.480939, 0.500464, 0.548803, 0.649348" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0442674, 0.0551481, 0.0722226, 0.123678, 0.249631", \
            "0.0442897, 0.0551553, 0.0722238, 0.123666, 0.249632", \
            "0.0442642, 0.0551463, 0.0722219, 0.12368, 0.249629", \
            "0.0442622, 0.0551454, 0.0722222, 0.123684, 0.249632", \
            "0.0443887, 0.0552496, 0.0723161, 0.123736, 0.249658" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        fall_power (energy_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0142369, 0.0142706, 0.0143611, 0.014621, 0.0150319", \
            "0.0143935, 0.0144272, 0.0145172, 0.0147764, 0.0151898", \
            "0.0152766, 0.0153102, 0.0153998, 0.0156578, 0.0160715", \
            "0.0179465, 0.0179799, 0.0180689, 0.0183229, 0.0187319", \
            "0.0235994, 0.0236308, 0.0237179, 0.0239651, 0.0243663" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0765275, 0.0821981, 0.0901079, 0.110785, 0.156333", \
            "0.0889162, 0.0945913, 0.102505, 0.123173, 0.168726", \
            "0.104684, 0.11039, 0.118301, 0.138982, 0.184521", \
            "0.125032, 0.130739, 0.13866, 0.159357, 0.204902", \
            "0.13942, 0.145122, 0.153083, 0.173822, 0.219404" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0153167, 0.0204857, 0.0291382, 0.0559197, 0.120425", \
            "0.0153408, 0.020515, 0.0291847, 0.0559556, 0.120429", \
            "0.0151773, 0.0203599, 0.0291542, 0.0559636, 0.12041", \
            "0.0152318, 0.020403, 0.0291915, 0.0559794, 0.120421", \
            "0.0156686, 0.0207781, 0.0293757, 0.0560388, 0.120447" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.267588, 0.281569, 0.300664, 0.3483, 0.448027", \
            "0.278707, 0.292685, 0.311781, 0.359414, 0.459142", \
            "0.305595, 0.31957, 0.338667, 0.386302, 0.486029", \
            "0.370411, 0.384385, 0.403482, 0.451111, 0.550831", \
            "0.479468, 0.49345, 0.512537, 0.560149, 0.659854" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0420029, 0.0528041, 0.0698802, 0.1215, 0.247818", \
            "0.0419906, 0.0528219, 0.0698759, 0.121493, 0.24784", \
            "0.0419982, 0.0527836, 0.0698695, 0.121497, 0.247844", \
            "0.0419913, 0.0527941, 0.0698646, 0.121496, 0.247848", \
            "0.0419727, 0.0528287, 0.0698968, 0.121516, 0.247845" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0149582, 0.0151406, 0.0152849, 0.0154105, 0.0154636", \
            "0.014748, 0.0149295, 0.0150739, 0.0151993, 0.015252", \
            "0.0145721, 0.0147611, 0.0149105, 0.0150419, 0.0150967", \
            "0.0145413, 0.0147212, 0.0148702, 0.0150094, 0.0150651", \
            "0.0149683, 0.0151353, 0.0152874, 0.0154431, 0.0155148" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0150957, 0.0151747, 0.0153213, 0.0156749, 0.0160836", \
            "0.0147302, 0.0148055, 0.0149462, 0.015284, 0.0156646", \
            "0.0146465, 0.0147209, 0.0148599, 0.0151937, 0.0155655", \
            "0.014687, 0.0147611, 0.0148995, 0.0152304, 0.0155973", \
            "0.0151124, 0.0151862, 0.0153226, 0.0156469, 0.0160091" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.222318, 0.236678, 0.256203, 0.304579, 0.40515", \
            "0.236048, 0.250415, 0.269936, 0.318307, 0.418892", \
            "0.265253, 0.279611, 0.29913, 0.347493, 0.448081", \
            "0.334211, 0.348567, 0.368082, 0.416428, 0.516999", \
            "0.466565, 0.480939, 0.500464, 0.548803, 0.649348" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0442674, 0.0551481, 0.0722226, 0.123678, 0.249631", \
            "0.0442897, 0.0551553, 0.0722238, 0.123666, 0.249632", \
            "0.0442642, 0.0551463, 0.0722219, 0.12368, 0.249629", \
            "0.0442622, 0.0551454, 0.0722222, 0.123684, 0.249632", \
            "0.0443887, 0.0552496, 0.0723161, 0.123736, 0.249658" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (energy_template_5x5) {
          index_1 ("0.010, 0.040, 0.100, 0.250, 0.600");
          index_2 ("0.002, 0.005, 0.010, 0.025, 0.060");
          values ( \
            "0.0142369, 0.0142706, 0.0143611, 0.014621, 0.0150319", \
            "0.0143935, 0.0144272, 0.0145172, 0.0147764, 0.0151898", \
            "0.0152766, 0.0153102, 0.0153998, 0.0156578, 0.0160715", \
            "0.0179465, 0.0179799, 0.0180689, 0.0183229, 0.0187319", \
            "0.0235994, 0.0236308, 0.0237179, 0.0239651, 0.0243663" \
          );
        }
      }
    }
    pin (CK1) {
      direction : input;
      max_transition : 0.6;
      capacitance : 0;
      rise_capacitance : 0;
      fall_capacitance : 0;
    }
    pin (CK2) {
      direction : input;
      max_transition : 0.6;
      capacitance : 0;
      rise_capacitance : 0;
      fall_capacitance : 0;
    }
    pin (CK3) {
      direction : input;
      max_transition : 0.6;
      capacitance : 0;
      rise_capacitance : 0;
      fall_capacitance : 0;
    }
  }
}
