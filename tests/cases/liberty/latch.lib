/* Latch library for the reader's constraint and pulse grid tests */
library ("latch_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    lu_table_template ("vio_2_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0300000000, 0.6000000000");
        index_2("0.0400000000, 0.3000000000, 1.2000000000");
    }
    lu_table_template ("width_2") {
        variable_1 : "related_pin_transition";
        index_1("0.0500000000, 0.7000000000");
    }
    cell ("made_up_latch_1") {
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                rise_constraint ("vio_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 1.5000000000");
                    values("0.11, 0.12, 0.13", \
                        "0.21, 0.22, 0.23");
                }
                fall_constraint ("vio_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 1.5000000000");
                    values("0.31, 0.32, 0.33", \
                        "0.41, 0.42, 0.43");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("vio_2_3") {
                    values("-0.11, -0.12, -0.13", \
                        "-0.21, -0.22, -0.23");
                }
                fall_constraint ("vio_2_3") {
                    values("-0.31, -0.32, -0.33", \
                        "-0.41, -0.42, -0.43");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "min_pulse_width";
                rise_constraint ("width_2") {
                    values("0.51, 0.52");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
