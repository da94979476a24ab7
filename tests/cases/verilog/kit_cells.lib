/* Hand-written library: the kit's lpflow cell and pin names, with directions only. */
library (basalt_kit_names) {
    cell (sky130_fd_sc_hd__lpflow_isobufsrc_4) {
        pg_pin (VGND) {
            pg_type : primary_ground;
        }
        pg_pin (VNB) {
            pg_type : pwell;
        }
        pg_pin (VPB) {
            pg_type : nwell;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
        }
        pin (A) {
            direction : input;
        }
        pin (SLEEP) {
            direction : input;
        }
        pin (X) {
            direction : output;
        }
    }
    cell (sky130_fd_sc_hd__lpflow_inputiso0n_1) {
        pg_pin (VGND) {
            pg_type : primary_ground;
        }
        pg_pin (VNB) {
            pg_type : pwell;
        }
        pg_pin (VPB) {
            pg_type : nwell;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
        }
        pin (A) {
            direction : input;
        }
        pin (SLEEP_B) {
            direction : input;
        }
        pin (X) {
            direction : output;
        }
    }
    cell (sky130_fd_sc_hd__lpflow_clkbufkapwr_2) {
        pg_pin (KAPWR) {
            pg_type : backup_power;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
        }
        pg_pin (VNB) {
            pg_type : pwell;
        }
        pg_pin (VPB) {
            pg_type : nwell;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
        }
        pin (A) {
            direction : input;
        }
        pin (X) {
            direction : output;
        }
    }
    cell (sky130_fd_sc_hd__lpflow_clkinvkapwr_8) {
        pg_pin (KAPWR) {
            pg_type : backup_power;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
        }
        pg_pin (VNB) {
            pg_type : pwell;
        }
        pg_pin (VPB) {
            pg_type : nwell;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
        }
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
        }
    }
    cell (sky130_fd_sc_hd__lpflow_inputisolatch_1) {
        pg_pin (VGND) {
            pg_type : primary_ground;
        }
        pg_pin (VNB) {
            pg_type : pwell;
        }
        pg_pin (VPB) {
            pg_type : nwell;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
        }
        pin (D) {
            direction : input;
        }
        pin (Q) {
            direction : output;
        }
        pin (SLEEP_B) {
            direction : input;
        }
    }
}
