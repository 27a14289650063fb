/* Each cell carries one fault in its c2p to pad arc. */
library (kit_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("1, 5, 10");
  }
  lu_table_template (delay_length) {
    variable_1 : input_net_transition;
    variable_2 : output_net_length;
    index_1 ("0.1, 1");
    index_2 ("1, 5, 10");
  }
  cell (short_row) {
    pin (pad) {
      timing () {
        related_pin : "c2p";
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "1, 2");
        }
        cell_fall (delay_2x3) {
          values ("1, 2, 3", "1, 2, 3");
        }
      }
    }
  }
  cell (bad_number) {
    pin (pad) {
      timing () {
        related_pin : "c2p";
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "1, 2, 3");
        }
        cell_fall (delay_2x3) {
          values ("1, 2..5, 3", "1, 2, 3");
        }
      }
    }
  }
  cell (no_fall) {
    pin (pad) {
      timing () {
        related_pin : "c2p";
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "1, 2, 3");
        }
      }
    }
  }
  cell (unknown_axis) {
    pin (pad) {
      timing () {
        related_pin : "c2p";
        cell_rise (delay_length) {
          values ("1, 2, 3", "1, 2, 3");
        }
        cell_fall (delay_length) {
          values ("1, 2, 3", "1, 2, 3");
        }
      }
    }
  }
  cell (unsorted_index) {
    pin (pad) {
      timing () {
        related_pin : "c2p";
        cell_rise (delay_2x3) {
          index_2 ("1, 10, 5");
          values ("1, 2, 3", "1, 2, 3");
        }
        cell_fall (delay_2x3) {
          values ("1, 2, 3", "1, 2, 3");
        }
      }
    }
  }
}
