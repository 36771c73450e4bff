/* A committed constraint table to seed searches from, written for the tests; the values are made up. */
library ("seeds_tt_025C_1v80") {
    nom_voltage : 1.8;
    nom_temperature : 25;
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.11, -0.12, -0.13", \
                            "-0.21, -0.22, -0.23", \
                            "-0.31, -0.32, -0.33");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.12, 0.83, 2.5");
                }
            }
        }
    }
}
