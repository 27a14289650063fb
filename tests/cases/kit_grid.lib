/* Delay tables in ns and pF, slew first, with indices given per table. */
library (kit_grid) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1");
    index_2 ("1, 3, 7");
  }
  cell (case_out) {
    pin (c2p) {
      direction : input;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 1");
          index_2 ("1, 5, 10");
          values ( \
            "1.0, 2.0, 4.0", \
            "1.2, 2.4, 4.4", \
            "1.6, 3.0, 5.2" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 1");
          index_2 ("1, 5, 10");
          values ("9, 9, 9", "9, 9, 9", "9, 9, 9");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 1");
          index_2 ("1, 5, 10");
          values ( \
            "0.5, 1.5, 3.5", \
            "0.7, 1.9, 3.9", \
            "1.1, 2.5, 4.7" \
          );
        }
      }
    }
  }
  cell (case_tri) {
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_2 ("1, 5, 10");
          values ("7, 7, 7", "7, 7, 7", "7, 7, 7");
        }
        cell_fall (delay_3x3) {
          index_2 ("1, 5, 10");
          values ("6, 6, 6", "6, 6, 6", "6, 6, 6");
        }
      }
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_2 ("1, 5, 10");
          values ("1.0, 2.0, 4.0", "1.2, 2.4, 4.4", "1.6, 3.0, 5.2");
        }
        cell_fall (delay_3x3) {
          index_2 ("1, 5, 10");
          values ("0.5, 1.5, 3.5", "0.7, 1.9, 3.9", "1.1, 2.5, 4.7");
        }
      }
    }
  }
}
