/* Hand-written library: a tie cell, whose output has max_capacitance and no timing. */
library (basalt_tie_cell) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    cell (basalt_tie_hi) {
        area : 3.75;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pin (HI) {
            direction : output;
            function : "1";
            max_capacitance : 0.1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
