/* A library header whose thresholds differ from the kit's in every field, for the bench tests. */
library ("odring_thresholds_30_70") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    bus_naming_style : "%s[%d]";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 40.0;
    input_threshold_pct_fall : 45.0;
    output_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 60.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_lower_threshold_pct_fall : 25.0;
    slew_upper_threshold_pct_rise : 70.0;
    slew_upper_threshold_pct_fall : 65.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
