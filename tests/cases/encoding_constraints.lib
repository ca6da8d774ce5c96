/* encoding_constraints.lib
   LEDRENC setup and hold, rise and fall unequal both ways */
library (cases) {
  time_unit : "1ns";
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.08, 0.2");
    index_2 ("0.08, 0.2, 1");
  }
  lu_table_template (constraint_swapped) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.08, 0.2");
    index_2 ("0.02, 0.08, 0.2");
  }
  cell (LEDRENC) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "P";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "5.11, 5.12, 5.13", \
            "0.121, 5.22, 5.23", \
            "5.31, 0.131, 5.33" );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "5.11, 5.12, 5.13", \
            "0.1, 5.22, 5.23", \
            "5.31, 0.11, 5.33" );
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint_swapped) {
          values ( \
            "6.11, -0.23, 6.13", \
            "6.21, 6.22, -0.222" );
        }
        fall_constraint (constraint_swapped) {
          values ( \
            "6.11, -0.212, 6.13", \
            "6.21, 6.22, -0.202" );
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "5.11, 5.12, 5.13", \
            "0.25, 5.22, 5.23", \
            "5.31, 0.26, 5.33" );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "5.11, 5.12, 5.13", \
            "0.284, 5.22, 5.23", \
            "5.31, 0.294, 5.33" );
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        rise_constraint (constraint_swapped) {
          values ( \
            "6.11, 1.266, 6.13", \
            "6.21, 6.22, 1.276" );
        }
        fall_constraint (constraint_swapped) {
          values ( \
            "6.11, 1.1, 6.13", \
            "6.21, 6.22, 1.11" );
        }
      }
    }
    pin (P) {
      direction : input;
    }
  }
}
