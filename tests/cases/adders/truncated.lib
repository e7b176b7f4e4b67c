/* adders_truncated: input of the adder table tests */
library ("adders_truncated") {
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
    cell ("fa_ccmos_1") {
        area : 10.0;
        cell_leakage_power : 0.25;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("COUT") {
            direction : "output";
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
