library (screen_case) {
  cell (case_inv) {
    pin (A) {
      direction : input;
      internal_power () {
      }
    }
  }
}
