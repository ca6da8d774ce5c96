/* lib_compare_unknown_kind.lib
   A constraint table under a timing type of no compared kind */
library (lib_compare_unknown_kind) {
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 1");
    index_2 ("0.02, 1");
  }
  cell (ENC) {
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "P";
        timing_type : non_seq_setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
  }
}
