/* pipe_liberty_hand.lib
   Hand-made LEDRLAT and XOR2 of 2x2 tables for liberty.py */
library (pipe_liberty_hand) {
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
  cell (LEDRLAT) {
    pin (D1) {
      direction : input;
      capacitance : 0.013;
      rise_capacitance : 0.012;
      fall_capacitance : 0.014;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.017;
      rise_capacitance : 0.016;
      fall_capacitance : 0.018;
    }
    pin (S) {
      direction : input;
      capacitance : 0.05;
    }
    pin (Q1) {
      direction : output;
      timing () {
        /* t_f q1_rise */
        related_pin : "D1";
        when : "!D0 & !S";
        cell_rise (delay_2x2) {
          values ("0.4, 0.8", \
                  "0.6, 1.0");
        }
      }
      timing () {
        /* other state */
        related_pin : "D1";
        when : "D0 & S";
        cell_rise (delay_2x2) {
          values ("0.9, 1.3", \
                  "1.1, 1.5");
        }
      }
      timing () {
        /* t_f q1_fall */
        related_pin : "D1";
        when : "D0 & !S";
        cell_fall (delay_2x2) {
          values ("0.6, 1.0", \
                  "0.8, 1.2");
        }
      }
      timing () {
        /* other state */
        related_pin : "D1";
        when : "!D0 & S";
        cell_fall (delay_2x2) {
          values ("0.3, 0.5", \
                  "0.7, 0.9");
        }
      }
      timing () {
        /* t_c q1_rise */
        related_pin : "S";
        when : "D1 & !D0";
        cell_rise (delay_2x2) {
          values ("0.45, 0.85", \
                  "0.65, 1.05");
        }
      }
      timing () {
        /* other state */
        related_pin : "S";
        when : "D1 & D0";
        cell_rise (delay_2x2) {
          values ("0.2, 0.3", \
                  "0.4, 0.5");
        }
      }
      timing () {
        /* t_c q1_fall */
        related_pin : "S";
        when : "!D1 & D0";
        cell_fall (delay_2x2) {
          values ("0.6, 1.0", \
                  "1.0, 1.4");
        }
      }
      timing () {
        /* other state */
        related_pin : "S";
        when : "!D1 & !D0";
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
    }
    pin (Q0) {
      direction : output;
      timing () {
        /* t_f q0_rise */
        related_pin : "D0";
        when : "D1 & S";
        cell_rise (delay_2x2) {
          values ("0.5, 0.9", \
                  "0.7, 1.1");
        }
      }
      timing () {
        /* t_f q0_fall */
        related_pin : "D0";
        when : "!D1 & S";
        cell_fall (delay_2x2) {
          values ("0.5, 0.7", \
                  "0.9, 1.3");
        }
      }
      timing () {
        /* t_c q0_rise */
        related_pin : "S";
        when : "D1 & D0";
        cell_rise (delay_2x2) {
          values ("0.4, 0.6", \
                  "0.8, 1.0");
        }
      }
      timing () {
        /* t_c q0_fall */
        related_pin : "S";
        when : "!D1 & !D0";
        cell_fall (delay_2x2) {
          values ("0.55, 0.75", \
                  "0.95, 1.15");
        }
      }
      timing () {
        /* other state */
        related_pin : "S";
        when : "D1 & !D0";
        cell_fall (delay_2x2) {
          values ("1.5, 1.6", \
                  "1.7, 1.8");
        }
      }
    }
  }
  cell (XOR2) {
    pin (A) {
      direction : input;
      capacitance : 0.007;
      rise_capacitance : 0.008;
      fall_capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.012;
      rise_capacitance : 0.014;
      fall_capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        /* t_d q1_rise */
        related_pin : "A";
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.2, 0.4", \
                  "0.3, 0.5");
        }
      }
      timing () {
        /* t_d q0_rise */
        related_pin : "B";
        when : "A";
        cell_fall (delay_2x2) {
          values ("0.1, 0.3", \
                  "0.2, 0.35");
        }
      }
      timing () {
        /* t_d q1_fall */
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.15, 0.25", \
                  "0.35, 0.45");
        }
      }
      timing () {
        /* t_d q0_fall */
        related_pin : "B";
        when : "!A";
        cell_fall (delay_2x2) {
          values ("0.1, 0.3", \
                  "0.5, 0.7");
        }
      }
    }
  }
}
