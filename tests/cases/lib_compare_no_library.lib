/* lib_compare_no_library.lib
   A cell outside any library group */
cell (BUF) {
  pin (A) {
    direction : input;
    capacitance : 0.005;
  }
}
