/* a mux whose A1 arc is the slower; tables are flat, so any point reads the same */
library (pair) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (tcase_mux2) {
    area : 10.5;
    leakage_power () {
      value : 100;
      when : "!S";
    }
    leakage_power () {
      value : 300;
      when : "S";
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.10, 0.10", "0.10, 0.10");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_2x2) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.20, 0.20", "0.20, 0.20");
        }
        rise_transition (delay_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
        cell_fall (delay_2x2) {
          values ("0.15, 0.15", "0.15, 0.15");
        }
        fall_transition (delay_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_2x2) {
          values ("0.08, 0.08", "0.08, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        cell_fall (delay_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (power_2x2) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
        fall_power (power_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (power_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
        fall_power (power_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (power_2x2) {
          values ("0.007, 0.007", "0.007, 0.007");
        }
        fall_power (power_2x2) {
          values ("0.008, 0.008", "0.008, 0.008");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (power_2x2) {
          values ("0.005, 0.005", "0.005, 0.005");
        }
        fall_power (power_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (S) {
      direction : input;
      capacitance : 0.004;
    }
  }
}
