library ("nokit_garbled") {
    time_unit : "1ns";
    voltage_unit : "1V";
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50.0;
}
