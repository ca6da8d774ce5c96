/* lib_compare_present.lib
   Present side of the lib_compare.py cases: a buffer and an encoder-like cell */
library (lib_compare_present) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.03");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.03");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.5");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 1");
    index_2 ("0.02, 1");
  }
  cell (BUF) {
    area : 4;
    cell_leakage_power : 1.0;
    leakage_power () {
      when : "!A";
      value : 0.5;
    }
    leakage_power () {
      when : "A";
      value : 0.0004;
    }
    pin (A) {
      direction : input;
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
      internal_power () {
        rise_power (energy_2) {
          values ("0.0005, 0.0006");
        }
        fall_power (energy_2) {
          values ("0.0005, 0.0006");
        }
      }
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ( \
            "1.0, 1.0", \
            "0.3, 0.4" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.05, 0.05", \
            "0.2, 0.3" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.8, 0.9", \
            "0.3, 0.4" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.04, 0.05", \
            "0.2, 0.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
            "0.1, 0.1", \
            "0.1, 0.1" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.02, -0.01", \
            "0.03, 0.04" \
          );
        }
      }
    }
  }
  cell (ENC) {
    area : 8;
    cell_leakage_power : 0.2;
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "P";
        timing_type : setup_rising;
        when : "RN";
        sdf_cond : "(RN == 1'b1)";
        rise_constraint (constraint_2x2) {
          values ( \
            "0.2, 0.2", \
            "0.2, 0.2" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.2, -0.2", \
            "-0.2, -0.2" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_rising;
        when : "RN";
        sdf_cond : "(RN == 1'b1)";
        rise_constraint (constraint_2x2) {
          values ( \
            "0.3, 0.3", \
            "0.3, 0.3" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.3, 0.3", \
            "0.3, 0.3" \
          );
        }
      }
    }
    pin (P) {
      direction : input;
      capacitance : 0.003;
    }
    pin (RN) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "P";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.4, 0.4", \
            "0.4, 0.4" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.5, 0.5", \
            "0.5, 0.5" \
          );
        }
      }
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        when : "RN";
        cell_rise (delay_2x2) {
          values ( \
            "0.5, 0.6", \
            "0.7, 0.8" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
}
