library (edtree_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (edtree_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : edtree_slow_1p08V_125C;
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0186, 0.0966");
  }
  cell (edtree_dlat_1) {
    area : 32.6592;
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0025;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ("0.02, 0.02", "0.02, 0.02");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ("0.02, 0.02", "0.02, 0.02");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0025;
    }
    pin (CKN) {
      direction : input;
      clock : true;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }
  cell (edtree_sel_1) {
    area : 50.8032;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (SN) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "(S&A)|(!S&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
    pin (YN) {
      direction : output;
      function : "!((S&A)|(!S&B))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }
}
