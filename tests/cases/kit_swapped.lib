/* The tables of kit_grid.lib in ps and fF, load first, with the template's indices. */
library (kit_swapped) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_load_3x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1000, 5000, 10000");
    index_2 ("100, 500");
  }
  cell (case_out) {
    pin (pad) {
      direction : output;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        cell_rise (delay_load_3x2) {
          values ( \
            "1000, 1200", \
            "2000, 2400", \
            "4000, 4400" \
          );
        }
        cell_fall (delay_load_3x2) {
          values ( \
            "500, 700", \
            "1500, 1900", \
            "3500, 3900" \
          );
        }
      }
    }
  }
}
