library (screen_case) {
  delay_model : table_lookup;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01");
  }
  cell (case_inv) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        rise_power (power_2x2) {
          values ("@PIN_RISE@, 0.001", "0.001, 0.001");
        }
        fall_power (power_2x2) {
          values ("@PIN_FALL@, 0.001", "0.001, 0.001");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.03, 0.05", "0.04, @DELAY@");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.04", "@TRANSITION@, 0.06");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.05", "0.04, 0.06");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.04", "0.03, 0.06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (power_2x2) {
          values ("0.003, @ARC_FALL@", "0.003, 0.003");
        }
      }
    }
  }
}
