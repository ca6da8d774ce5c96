/* lib_compare_extra_brace.lib
   One closing brace too many after the cell */
library (lib_compare_extra_brace) {
  cell (BUF) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
  }
  }
}
