library (tcase_constraint) {
  time_unit : "1ns";
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  cell (tcase_latch) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ("0.0695, 0.1998", "0.1898, 0.2953");
        }
        fall_constraint (constraint_2x2) {
          values ("0.0591, 0.0333", "0.1765, 0.1243");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ("-0.068, -0.1964", "-0.1865, -0.2902");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.0576, -0.03", "-0.1731, -0.114");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
    }
  }
}
