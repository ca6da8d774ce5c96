/* pipe_liberty_faults.lib
   One fault a cell for the look-ups of liberty.py */
library (pipe_liberty_faults) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05");
    index_2 ("0.1, 0.3");
  }
  lu_table_template (delay_2x2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.05");
    index_3 ("0.01, 0.05");
  }
  lu_table_template (falling_index) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 0.1");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (one_point) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1");
    index_2 ("0.01, 0.05");
  }
  cell (NO_RELATED) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (RISE_TWICE) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_rise (delay_2x2) {
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
  cell (NO_TEMPLATE) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (undefined_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (LOAD_FIRST) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_first) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (THREE_INDEXES) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2x2) {
          values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
  cell (FALLING_INDEX) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (falling_index) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (ONE_POINT) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (one_point) {
          values ("0.1, 0.2");
        }
      }
    }
  }
  cell (NO_CAPACITANCE) {
    pin (A) {
      direction : input;
    }
  }
  cell (PIN_TWICE) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
  }
}
