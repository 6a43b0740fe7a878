/* Small library for the reader and writer tests */
library ("small_tt_025C_1v80") {
    define(driver_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_fanout_load : 1.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    wire_load("Small") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
    }
    default_wire_load : "Small" ;
    default_wire_load_mode : top;

    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    power_lut_template ("power_outputs_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1000000000, 1.5000000000");
        index_2("0.0010000000, 0.0200000000");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.1000000000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0833333333, 0.1666666670", \
            "0.0000000000, 1.2500000000,  2.500000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 48.000000000;
    output_threshold_pct_rise : 55.000000000;
    slew_derate_from_library : 0.6000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("small_nand2_1") {
        leakage_power () {
            value : 0.0000100000;
            when : "!A&!B";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0000100000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                cell_rise ("del_1_3_2") {
                    index_1("0.0200000000, 0.2000000000, 1.2000000000");
                    index_2("0.0005000000, 0.0300000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.1500000000, 0.2500000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B";
                /* this table takes its indices from the template */
                cell_rise ("del_1_3_2") {
                    values("0.1100000000, 0.2100000000", \
                        "0.1600000000, 0.2600000000", \
                        "0.3100000000, 0.4100000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("small_inv_1") {
        area : 2.5;
        pin ("A") {
            direction : input;
        }
    }
}
