/* A small hand-written library for the reader's error tests. */
library ("small_tt") {
    define(violation_delay_degrade_pct,timing,string);
    define(switching_power_split_model,library,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "small_tt";
    operating_conditions ("small_tt") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    switching_power_split_model : "true";

    cell ("flop") {
        area : 1.5;
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.05, 0.17", \
                        "-0.04, 0.05");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
