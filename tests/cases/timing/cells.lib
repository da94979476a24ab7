/* Tables for the timing tests: each table is linear in slew and load,
   so bilinear lookup gives base + slew slope * slew + load slope * load exactly.
   KAPWR sits at 1.5 V against 1.8 V on VPWR for the rail test. */
library ("timing_cases") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  voltage_map ("VPWR", 1.8);
  voltage_map ("KAPWR", 1.5);
  voltage_map ("VGND", 0.0);
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0, 1.0");
    index_2 ("0.0, 0.01");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.0, 1.0");
    index_2 ("0.0, 1.0");
  }
  cell ("buffer") {
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0020;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.02;
      max_transition : 1.5;
    timing () {
      related_pin : "A";
      timing_sense : "positive_unate";
      cell_rise ("delay_2x2") {
        values ("0.1000, 0.2000", \
                    "0.3000, 0.4000");
      }
      cell_fall ("delay_2x2") {
        values ("0.0800, 0.1600", \
                    "0.1800, 0.2600");
      }
      rise_transition ("delay_2x2") {
        values ("0.0200, 0.2200", \
                    "0.5200, 0.7200");
      }
      fall_transition ("delay_2x2") {
        values ("0.0100, 0.1600", \
                    "0.4100, 0.5600");
      }
    }
    }
  }
  cell ("inv") {
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0030;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0030;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.02;
      max_transition : 1.5;
    timing () {
      related_pin : "A";
      timing_sense : "negative_unate";
      cell_rise ("delay_2x2") {
        values ("0.0500, 0.1700", \
                    "0.3500, 0.4700");
      }
      cell_fall ("delay_2x2") {
        values ("0.0400, 0.1300", \
                    "0.2400, 0.3300");
      }
      rise_transition ("delay_2x2") {
        values ("0.0300, 0.2800", \
                    "0.6300, 0.8800");
      }
      fall_transition ("delay_2x2") {
        values ("0.0200, 0.2000", \
                    "0.5200, 0.7000");
      }
    }
    }
  }
  cell ("nand2") {
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0020;
      rise_capacitance : 0.0020;
      fall_capacitance : 0.0020;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0020;
      rise_capacitance : 0.0020;
      fall_capacitance : 0.0020;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.02;
      max_transition : 1.5;
    timing () {
      related_pin : "A";
      timing_sense : "negative_unate";
      cell_rise ("delay_2x2") {
        values ("0.0500, 0.1700", \
                    "0.3500, 0.4700");
      }
      cell_fall ("delay_2x2") {
        values ("0.0400, 0.1300", \
                    "0.2400, 0.3300");
      }
      rise_transition ("delay_2x2") {
        values ("0.0300, 0.2800", \
                    "0.6300, 0.8800");
      }
      fall_transition ("delay_2x2") {
        values ("0.0200, 0.2000", \
                    "0.5200, 0.7000");
      }
    }
    timing () {
      related_pin : "B";
      timing_sense : "negative_unate";
      cell_rise ("delay_2x2") {
        values ("0.0700, 0.1900", \
                    "0.3700, 0.4900");
      }
      cell_fall ("delay_2x2") {
        values ("0.0600, 0.1500", \
                    "0.2600, 0.3500");
      }
      rise_transition ("delay_2x2") {
        values ("0.0500, 0.3000", \
                    "0.6500, 0.9000");
      }
      fall_transition ("delay_2x2") {
        values ("0.0400, 0.2200", \
                    "0.5400, 0.7200");
      }
    }
    }
  }
  cell ("dff") {
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0018;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0018;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      clock : "true";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("constraint_2x2") {
        values ("0.1000, 0.3000", \
                    "0.1500, 0.3500");
      }
      fall_constraint ("constraint_2x2") {
        values ("0.1200, 0.2200", \
                    "0.1700, 0.2700");
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("constraint_2x2") {
        values ("-0.0200, -0.0700", \
                    "0.0000, -0.0500");
      }
      fall_constraint ("constraint_2x2") {
        values ("-0.0300, -0.0800", \
                    "-0.0100, -0.0600");
      }
    }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.02;
      max_transition : 1.5;
    timing () {
      related_pin : "CLK";
      timing_type : "rising_edge";
      timing_sense : "non_unate";
      cell_rise ("delay_2x2") {
        values ("0.3000, 0.4000", \
                    "0.4000, 0.5000");
      }
      cell_fall ("delay_2x2") {
        values ("0.2800, 0.3600", \
                    "0.3800, 0.4600");
      }
      rise_transition ("delay_2x2") {
        values ("0.0400, 0.2400", \
                    "0.1400, 0.3400");
      }
      fall_transition ("delay_2x2") {
        values ("0.0300, 0.1800", \
                    "0.1300, 0.2800");
      }
    }
    }
  }
  cell ("kbuf") {
    pg_pin ("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0020;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.02;
      max_transition : 1.5;
    timing () {
      related_pin : "A";
      timing_sense : "positive_unate";
      cell_rise ("delay_2x2") {
        values ("0.1000, 0.2000", \
                    "0.3000, 0.4000");
      }
      cell_fall ("delay_2x2") {
        values ("0.0800, 0.1600", \
                    "0.1800, 0.2600");
      }
      rise_transition ("delay_2x2") {
        values ("0.0200, 0.2200", \
                    "0.5200, 0.7200");
      }
      fall_transition ("delay_2x2") {
        values ("0.0100, 0.1600", \
                    "0.4100, 0.5600");
      }
    }
    }
  }
  cell ("tbuf") {
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0020;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("EN") {
      direction : "input";
      capacitance : 0.0020;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : "output";
      function : "A";
      three_state : "!EN";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("delay_2x2") {
          values ("0.1000, 0.2000", \
                  "0.3000, 0.4000");
        }
        cell_fall ("delay_2x2") {
          values ("0.1000, 0.2000", \
                  "0.3000, 0.4000");
        }
        rise_transition ("delay_2x2") {
          values ("0.0200, 0.2200", \
                  "0.5200, 0.7200");
        }
        fall_transition ("delay_2x2") {
          values ("0.0200, 0.2200", \
                  "0.5200, 0.7200");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : "three_state_enable";
        timing_sense : "positive_unate";
        cell_rise ("delay_2x2") {
          values ("0.2000, 0.3000", \
                  "0.4000, 0.5000");
        }
        cell_fall ("delay_2x2") {
          values ("0.2500, 0.3500", \
                  "0.4500, 0.5500");
        }
        rise_transition ("delay_2x2") {
          values ("0.0200, 0.2200", \
                  "0.5200, 0.7200");
        }
        fall_transition ("delay_2x2") {
          values ("0.0200, 0.2200", \
                  "0.5200, 0.7200");
        }
      }
    }
  }
  cell ("xorgate") {
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0020;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0020;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A^B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        when : "!B";
        cell_rise ("delay_2x2") {
          values ("0.1000, 0.2000", \
                  "0.3000, 0.4000");
        }
        cell_fall ("delay_2x2") {
          values ("0.1000, 0.2000", \
                  "0.3000, 0.4000");
        }
        rise_transition ("delay_2x2") {
          values ("0.0200, 0.2200", \
                  "0.5200, 0.7200");
        }
        fall_transition ("delay_2x2") {
          values ("0.0200, 0.2200", \
                  "0.5200, 0.7200");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        when : "B";
        cell_rise ("delay_2x2") {
          values ("0.3000, 0.4000", \
                  "0.5000, 0.6000");
        }
        cell_fall ("delay_2x2") {
          values ("0.3000, 0.4000", \
                  "0.5000, 0.6000");
        }
        rise_transition ("delay_2x2") {
          values ("0.0200, 0.2200", \
                  "0.5200, 0.7200");
        }
        fall_transition ("delay_2x2") {
          values ("0.0200, 0.2200", \
                  "0.5200, 0.7200");
        }
      }
    }
  }
}
