library (synthesis_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell (case_celem) {
    area : 14.5;
    pin (X) {
      direction : output;
      function : "(A&B)|(A&IQ)|(B&IQ)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    latch (IQ,IQN) {
      data_in : "A";
      enable : "(!A&!B)|(A&B)";
    }
  }
}
