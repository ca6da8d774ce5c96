/* lib_compare_wrong_rows.lib
   Three rows against an index of two slews given in the table */
library (lib_compare_wrong_rows) {
  cell (BUF) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_own) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.03");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4", \
            "0.5, 0.6" \
          );
        }
      }
    }
  }
}
