library ("case_header") {
    time_unit : "1ns";
    voltage_unit : "1V"
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000 "pf");
}
