/* adders_unquoted: a cell group whose name is not quoted */
library ("adders_fixture") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (fa_gdi_1) {
        area : 10.0;
        dont_use : true;
        cell_leakage_power : 0.0093;
    }
}
