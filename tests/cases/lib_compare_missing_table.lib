/* lib_compare_missing_table.lib
   The buffer of lib_compare_present.lib without its cell_fall table */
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
}
