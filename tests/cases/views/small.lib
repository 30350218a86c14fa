/* a three by three table whose entries all differ, so a swapped axis shows */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 1");
  }
  cell (tcase_1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.043" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.05, 0.06, 0.08");
        }
      }
    }
  }
}
