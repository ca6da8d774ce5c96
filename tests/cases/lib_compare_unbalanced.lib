/* lib_compare_unbalanced.lib
   The timing group of X is never closed */
library (lib_compare_unbalanced) {
  cell (BUF) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
    }
  }
}
