/* lib_compare_picoseconds.lib
   Times in ps, against floors in ns */
library (lib_compare_picoseconds) {
  time_unit : "1ps";
  cell (BUF) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
  }
}
