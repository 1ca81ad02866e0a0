library (small) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.1");
  }
  cell (etm_inv_1) {
    area : 4.7952;
    leakage_power () {
      when : "A";
      value : 0.5;
    }
    leakage_power () {
      when : "!A";
      value : 1.0;
    }
    pin (A) {
      direction : input;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.010, 0.100", "0.020, 0.200");
        }
        cell_fall (delay_2x2) {
          values ("0.015, 0.150", "0.025, 0.250");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (delay_2x2) {
          values ("0.004, 0.004", "0.005, 0.005");
        }
      }
    }
  }
}
