/* lib_compare_duplicate.lib
   Two leakage figures under the same condition */
library (lib_compare_duplicate) {
  cell (BUF) {
    leakage_power () {
      when : "A";
      value : 0.5;
    }
    leakage_power () {
      when : "A";
      value : 0.6;
    }
  }
}
