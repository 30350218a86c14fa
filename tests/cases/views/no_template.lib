library (no_template) {
  cell (tcase_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
  }
}
