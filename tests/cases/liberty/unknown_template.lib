library (basalt_unknown_template) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (orphan) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : A;
                cell_rise (no_such_template) {
                    index_1 ("0.01, 0.1");
                    values ("0.01, 0.02");
                }
            }
        }
    }
}
