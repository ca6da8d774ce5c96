/* lib_compare_garbled.lib
   A delay table with a value that is no number */
library (lib_compare_garbled) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.03");
  }
  cell (BUF) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4x" \
          );
        }
      }
    }
  }
}
