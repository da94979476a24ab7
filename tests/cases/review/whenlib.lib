/* Two test cells whose arcs carry when conditions; the tables are made-up round numbers. */
library ("whenlib") {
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
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("t2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell ("xw") {
    area : 1;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pin ("A") { direction : input; capacitance : 0.002; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("B") { direction : input; capacitance : 0.003; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") {
      direction : output;
      function : "(A&!B) | (!A&B)";
      related_power_pin : "VPWR"; related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "~B";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1000, 1.1000", "0.1500, 1.1500");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1100, 0.9100", "0.1600, 0.9600");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0500, 1.5500", "0.1000, 1.6000");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0550, 1.2550", "0.1050, 1.3050");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.3000, 1.3000", "0.3500, 1.3500");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.3100, 1.1100", "0.3600, 1.1600");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1500, 1.6500", "0.2000, 1.7000");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1550, 1.3550", "0.2050, 1.4050");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1200, 1.1200", "0.1700, 1.1700");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1300, 0.9300", "0.1800, 0.9800");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0600, 1.5600", "0.1100, 1.6100");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0650, 1.2650", "0.1150, 1.3150");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.2500, 1.2500", "0.3000, 1.3000");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.2600, 1.0600", "0.3100, 1.1100");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1250, 1.6250", "0.1750, 1.6750");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1300, 1.3300", "0.1800, 1.3800");
        }
      }
    }
  }
  cell ("ao") {
    area : 1;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pin ("A") { direction : input; capacitance : 0.002; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("B") { direction : input; capacitance : 0.002; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("C") { direction : input; capacitance : 0.002; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") {
      direction : output;
      function : "(A&B) | C";
      related_power_pin : "VPWR"; related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!C";
        sdf_cond : "B&~C";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1000, 1.1000", "0.1500, 1.1500");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1100, 0.9100", "0.1600, 0.9600");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0500, 1.5500", "0.1000, 1.6000");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0550, 1.2550", "0.1050, 1.3050");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!C";
        sdf_cond : "A&~C";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1500, 1.1500", "0.2000, 1.2000");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1600, 0.9600", "0.2100, 1.0100");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0750, 1.5750", "0.1250, 1.6250");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0800, 1.2800", "0.1300, 1.3300");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!B";
        sdf_cond : "~A&~B";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0800, 1.0800", "0.1300, 1.1300");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0900, 0.8900", "0.1400, 0.9400");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0400, 1.5400", "0.0900, 1.5900");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0450, 1.2450", "0.0950, 1.2950");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        sdf_cond : "A&~B";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.2000, 1.2000", "0.2500, 1.2500");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.2100, 1.0100", "0.2600, 1.0600");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1000, 1.6000", "0.1500, 1.6500");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1050, 1.3050", "0.1550, 1.3550");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        sdf_cond : "~A&B";
        cell_rise ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.4000, 1.4000", "0.4500, 1.4500");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.4100, 1.2100", "0.4600, 1.2600");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.2000, 1.7000", "0.2500, 1.7500");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.2050, 1.4050", "0.2550, 1.4550");
        }
      }
    }
  }
}
