library (screen_case) {
  cell (case_inv) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x2) {
          values ("0.03, 0.05"
