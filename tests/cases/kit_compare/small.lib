/* Liberty case for the table reader: two slews by three loads */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (swapped_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell (mux) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.10, 0.20, 0.40", \
            "0.30, 0.50, 0.90" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "S";
        when : "!A0 & A1";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      timing () {
        related_pin : "A0";
        cell_rise (swapped_2x3) {
          index_1 ("0.001, 0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
