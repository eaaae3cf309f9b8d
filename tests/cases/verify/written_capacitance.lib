library ("case_written") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;

    cell ("case_nand3") {
        area : 5.004800000;
        pin ("A") {
            capacitance : 0.002058200000;
            direction : "input";
            fall_capacitance : 0.002058200000;
            rise_capacitance : 0.002058200000;
        }
        pin ("B") {
            capacitance : 0.002046700000;
            direction : "input";
            fall_capacitance : 0.002046700000;
        }
        pin ("C") {
            capacitance : 0.001743600000;
            direction : "input";
            fall_capacitance : 0.0017436OO000;
            rise_capacitance : 0.001743600000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
        }
    }
}
