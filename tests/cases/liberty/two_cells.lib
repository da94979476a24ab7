/* Hand-written library for the reader tests. */
library (basalt_two_cells) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.6;
    voltage_map (VPWR, 1.6);
    voltage_map (KAPWR, 1.2);
    voltage_map (VGND, 0);
    default_operating_conditions : typical;
    operating_conditions (typical) {
        process : 1;
        temperature : 25;
        voltage : 1.6;
        tree_type : balanced_tree;
    }
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    lu_table_template (load_first_2x3) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("0.001, 0.01");
        index_2 ("0.01, 0.1, 0.5");
    }
    lu_table_template (hold_3) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.1, 0.5");
    }
    cell (basalt_kapwr_buffer) {
        area : 5.5;
        pg_pin (KAPWR) {
            pg_type : backup_power;
            voltage_name : KAPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pin (A) {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin (X) {
            direction : output;
            function : "A";
            max_capacitance : 0.2;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) {
                    values ("0.010, 0.020", \
                            "0.030, 0.050");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.02, 0.2");
                    values ("0.012, 0.022", "0.032, 0.052");
                }
                rise_transition (scalar) {
                    values ("0.004");
                }
            }
        }
    }
    cell (basalt_latch) {
        area : 9;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.0015;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (D) {
            direction : input;
            capacitance : 0.001;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : GATE;
                timing_type : hold_falling;
                rise_constraint (hold_3) {
                    values ("0.05, 0.06, 0.09");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "D";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : GATE;
                timing_type : rising_edge;
                cell_rise (load_first_2x3) {
                    values ("0.10, 0.12, 0.20", "0.30, 0.33, 0.45");
                }
            }
        }
    }
}
