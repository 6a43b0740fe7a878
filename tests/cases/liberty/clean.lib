/* A complete one-cell library that OpenSTA and Yosys read with no warning */
library ("clean") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("made_up_inv_1") {
        area : 3.75;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.05", "0.04, 0.07");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.01, 0.04", "0.03, 0.06");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.015, 0.045", "0.035, 0.065");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.008, 0.035", "0.025, 0.055");
                }
            }
        }
    }
}
