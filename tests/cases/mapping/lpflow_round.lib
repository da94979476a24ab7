/* Test input for the Verilog views and the mapping check: the five lpflow cells with made-up round
   numbers in the layout of our Liberty. It is no model of any cell. */
library ("lpflow_round") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("KAPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.2");
    index_2 ("0.001, 0.004, 0.02");
  }
  lu_table_template ("delay_3x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.3");
    index_2 ("0.0005, 0.002, 0.0045, 0.03");
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.04, 0.2");
    index_2 ("0.01, 0.07, 0.3");
  }
  lu_table_template ("width_4") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.03, 0.1, 0.4");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
    area : 16;
    always_on : true;
    pg_pin ("KAPWR") {
      pg_type : backup_power;
      voltage_name : "KAPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.02;
      rise_capacitance : 0.02;
      fall_capacitance : 0.02;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.03;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_3x4") {
          values ("0.011, 0.012, 0.014, 0.03", \
                  "0.021, 0.022, 0.024, 0.04", \
                  "0.051, 0.052, 0.054, 0.07");
        }
        rise_transition ("delay_3x4") {
          values ("0.01, 0.011, 0.015, 0.05", \
                  "0.02, 0.021, 0.025, 0.06", \
                  "0.06, 0.061, 0.065, 0.1");
        }
        cell_fall ("delay_3x4") {
          values ("0.009, 0.01, 0.013, 0.025", \
                  "0.017, 0.018, 0.019, 0.033", \
                  "0.041, 0.042, 0.045, 0.061");
        }
        fall_transition ("delay_3x4") {
          values ("0.008, 0.009, 0.012, 0.04", \
                  "0.016, 0.017, 0.02, 0.048", \
                  "0.05, 0.051, 0.054, 0.082");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
    area : 7;
    always_on : true;
    pg_pin ("KAPWR") {
      pg_type : backup_power;
      voltage_name : "KAPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.02;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          values ("0.06, 0.07, 0.1", \
                  "0.07, 0.08, 0.11", \
                  "0.1, 0.11, 0.14");
        }
        rise_transition ("delay_3x3") {
          values ("0.02, 0.025, 0.06", \
                  "0.022, 0.027, 0.062", \
                  "0.03, 0.035, 0.07");
        }
        cell_fall ("delay_3x3") {
          values ("0.065, 0.075, 0.105", \
                  "0.076, 0.086, 0.116", \
                  "0.11, 0.12, 0.15");
        }
        fall_transition ("delay_3x3") {
          values ("0.018, 0.023, 0.055", \
                  "0.02, 0.025, 0.057", \
                  "0.028, 0.033, 0.065");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
    area : 11;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0025;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0025;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      max_capacitance : 0.02;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          values ("0.08, 0.09, 0.12", \
                  "0.09, 0.1, 0.13", \
                  "0.12, 0.13, 0.16");
        }
        rise_transition ("delay_3x3") {
          values ("0.015, 0.02, 0.05", \
                  "0.017, 0.022, 0.052", \
                  "0.025, 0.03, 0.06");
        }
        cell_fall ("delay_3x3") {
          values ("0.1, 0.11, 0.13", \
                  "0.115, 0.125, 0.145", \
                  "0.15, 0.16, 0.18");
        }
        fall_transition ("delay_3x3") {
          values ("0.012, 0.016, 0.04", \
                  "0.014, 0.018, 0.042", \
                  "0.022, 0.026, 0.05");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          values ("0.05, 0.06, 0.09", \
                  "0.062, 0.072, 0.102", \
                  "0.09, 0.1, 0.13");
        }
        rise_transition ("delay_3x3") {
          values ("0.016, 0.021, 0.051", \
                  "0.018, 0.023, 0.053", \
                  "0.026, 0.031, 0.061");
        }
        cell_fall ("delay_3x3") {
          values ("0.03, 0.036, 0.055", \
                  "0.044, 0.05, 0.069", \
                  "0.07, 0.076, 0.095");
        }
        fall_transition ("delay_3x3") {
          values ("0.011, 0.015, 0.039", \
                  "0.013, 0.017, 0.041", \
                  "0.021, 0.025, 0.049");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso0n_1") {
    area : 9;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0015;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0016;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A&SLEEP_B)";
      max_capacitance : 0.02;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          values ("0.09, 0.1, 0.14", \
                  "0.101, 0.111, 0.151", \
                  "0.13, 0.14, 0.18");
        }
        rise_transition ("delay_3x3") {
          values ("0.02, 0.03, 0.08", \
                  "0.022, 0.032, 0.082", \
                  "0.03, 0.04, 0.09");
        }
        cell_fall ("delay_3x3") {
          values ("0.12, 0.13, 0.15", \
                  "0.133, 0.143, 0.163", \
                  "0.17, 0.18, 0.2");
        }
        fall_transition ("delay_3x3") {
          values ("0.014, 0.019, 0.045", \
                  "0.016, 0.021, 0.047", \
                  "0.024, 0.029, 0.055");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          values ("0.085, 0.095, 0.135", \
                  "0.097, 0.107, 0.147", \
                  "0.125, 0.135, 0.175");
        }
        rise_transition ("delay_3x3") {
          values ("0.019, 0.029, 0.079", \
                  "0.021, 0.031, 0.081", \
                  "0.029, 0.039, 0.089");
        }
        cell_fall ("delay_3x3") {
          values ("0.11, 0.12, 0.14", \
                  "0.124, 0.134, 0.154", \
                  "0.16, 0.17, 0.19");
        }
        fall_transition ("delay_3x3") {
          values ("0.013, 0.018, 0.044", \
                  "0.015, 0.02, 0.046", \
                  "0.023, 0.028, 0.054");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    area : 14;
    latch ("IQ","IQ_N") {
      data_in : "D";
      enable : "SLEEP_B";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0017;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          values ("0.05, 0.06, 0.1", \
                  "0.055, 0.065, 0.105", \
                  "0.07, 0.08, 0.12");
        }
        fall_constraint ("constraint_3x3") {
          values ("0.08, 0.09, 0.15", \
                  "0.085, 0.095, 0.155", \
                  "0.1, 0.11, 0.17");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          values ("0.01, 0.005, 0.002", \
                  "0.025, 0.02, 0.015", \
                  "0.06, 0.05, 0.04");
        }
        fall_constraint ("constraint_3x3") {
          values ("0.03, 0.02, 0.01", \
                  "0.045, 0.035, 0.03", \
                  "0.09, 0.08, 0.07");
        }
      }
    }
    pin ("SLEEP_B") {
      direction : input;
      clock : true;
      capacitance : 0.0018;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0018;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "SLEEP_B";
        timing_type : min_pulse_width;
        rise_constraint ("width_4") {
          values ("0.2, 0.25, 0.3, 0.5");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.02;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          values ("0.15, 0.16, 0.2", \
                  "0.166, 0.176, 0.216", \
                  "0.2, 0.21, 0.25");
        }
        rise_transition ("delay_3x3") {
          values ("0.03, 0.04, 0.1", \
                  "0.032, 0.042, 0.102", \
                  "0.04, 0.05, 0.11");
        }
        cell_fall ("delay_3x3") {
          values ("0.17, 0.18, 0.21", \
                  "0.187, 0.197, 0.227", \
                  "0.22, 0.23, 0.26");
        }
        fall_transition ("delay_3x3") {
          values ("0.025, 0.033, 0.07", \
                  "0.027, 0.035, 0.072", \
                  "0.035, 0.043, 0.08");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_3x3") {
          values ("0.18, 0.19, 0.23", \
                  "0.194, 0.204, 0.244", \
                  "0.23, 0.24, 0.28");
        }
        rise_transition ("delay_3x3") {
          values ("0.031, 0.041, 0.101", \
                  "0.033, 0.043, 0.103", \
                  "0.041, 0.051, 0.111");
        }
        cell_fall ("delay_3x3") {
          values ("0.2, 0.21, 0.24", \
                  "0.218, 0.228, 0.258", \
                  "0.25, 0.26, 0.29");
        }
        fall_transition ("delay_3x3") {
          values ("0.026, 0.034, 0.071", \
                  "0.028, 0.036, 0.073", \
                  "0.036, 0.044, 0.081");
        }
      }
    }
  }
}
