library ("cases") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.75;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("slew_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.001, 0.02");
        index_2("0.05, 0.2");
    }
    cell ("inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("slew_load") {
                    index_1("0.05, 0.2");
                    index_2("0.001, 0.02");
                    values("0.010, 0.050", \
                        "0.030, 0.090");
                }
                cell_rise ("load_slew") {
                    values("0.020, 0.040", \
                        "0.100, 0.160");
                }
            }
        }
    }
    cell ("a21oi_1") {
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&!A2)";
                cell_fall ("slew_load") {
                    index_1("0.05, 0.2");
                    index_2("0.001, 0.02");
                    values("0.010, 0.050", \
                        "0.030, 0.090");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&A2)";
                cell_fall ("slew_load") {
                    index_1("0.05, 0.2");
                    index_2("0.001, 0.02");
                    values("0.012, 0.060", \
                        "0.032, 0.095");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!A2)";
                cell_fall ("slew_load") {
                    index_1("0.05, 0.2");
                    index_2("0.001, 0.02");
                    values("0.011, 0.055", \
                        "0.031, 0.092");
                }
            }
        }
    }
}
