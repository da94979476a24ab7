library (basalt_non_numeric) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell (typo) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : A;
                cell_fall (delay_2x2) {
                    values ("0.01, 0.02", "0.03, 0.O5");
                }
            }
        }
    }
}
