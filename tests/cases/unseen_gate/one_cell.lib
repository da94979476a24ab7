/* Hand-written test library for the unseen-point gate; values are made up. */
library ("gate_test") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("test_inv") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.100, 0.200", "0.150, 0.400");
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.050, 0.250", "0.080, 0.300");
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.090, 0.190", "0.140, 0.380");
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.040, 0.240", "0.070, 0.290");
        }
      }
    }
  }
}
