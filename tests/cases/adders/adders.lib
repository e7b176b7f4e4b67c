/* adders_fixture: input of the adder table tests */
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
    cell ("rise_slower") {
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
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.06, 0.12", "0.18, 0.24");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
            }
        }
    }
    cell ("fall_slower") {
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
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.06, 0.12", "0.18, 0.24");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.055, 0.11", "0.165, 0.22");
                }
            }
        }
    }
    cell ("first_slower") {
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
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B&!CIN | B&CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.15, 0.3", "0.45, 0.6");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B&CIN | B&!CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.125, 0.25", "0.375, 0.5");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
            }
        }
    }
    cell ("second_slower") {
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
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B&!CIN | B&CIN";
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
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B&CIN | B&!CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.175, 0.35", "0.525, 0.7");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
            }
        }
    }
    cell ("no_arc") {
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
                related_pin : "A";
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
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
            }
        }
    }
    cell ("no_fall") {
        area : 10.0;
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
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
            }
        }
    }
    cell ("transposed") {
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
                cell_rise ("load_first") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                cell_fall ("load_first") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                rise_transition ("load_first") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                fall_transition ("load_first") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
            }
        }
    }
    cell ("fa_mirror_1") {
        area : 10.0;
        cell_leakage_power : 0.0061;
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
        pin ("COUT_N") {
            direction : "output";
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.06, 0.12", "0.18, 0.24");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.08, 0.16", "0.24, 0.32");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", "0.15, 0.2");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.06, 0.12", "0.18, 0.24");
                }
            }
        }
        pin ("SUM_N") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B&!CIN | B&CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.12, 0.24", "0.36, 0.48");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.11, 0.22", "0.33, 0.44");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.07, 0.14", "0.21, 0.28");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.06, 0.12", "0.18, 0.24");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B&CIN | B&!CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.13, 0.26", "0.39, 0.52");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.07, 0.14", "0.21, 0.28");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.06, 0.12", "0.18, 0.24");
                }
            }
        }
    }
    cell ("fa_ccmos_1") {
        area : 10.0;
        cell_leakage_power : 0.0072;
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
                    values ("0.09, 0.18", "0.27, 0.36");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.11, 0.22", "0.33, 0.44");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.045, 0.09", "0.135, 0.18");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B&!CIN | B&CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.14, 0.28", "0.42, 0.56");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.12, 0.24", "0.36, 0.48");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B&CIN | B&!CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.13, 0.26", "0.39, 0.52");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.15, 0.3", "0.45, 0.6");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.045, 0.09", "0.135, 0.18");
                }
            }
        }
    }
    cell ("fa_gdi_1") {
        area : 10.0;
        dont_use : true;
        cell_leakage_power : 0.0093;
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
                    values ("0.19, 0.38", "0.57, 0.76");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.11, 0.22", "0.33, 0.44");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.045, 0.09", "0.135, 0.18");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B&!CIN | B&CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.14, 0.28", "0.42, 0.56");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.12, 0.24", "0.36, 0.48");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B&CIN | B&!CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.13, 0.26", "0.39, 0.52");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.15, 0.3", "0.45, 0.6");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.045, 0.09", "0.135, 0.18");
                }
            }
        }
    }
    cell ("bad_dont_use") {
        area : 10.0;
        dont_use : "yes";
        cell_leakage_power : 0.0072;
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
                    values ("0.09, 0.18", "0.27, 0.36");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.11, 0.22", "0.33, 0.44");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.045, 0.09", "0.135, 0.18");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B&!CIN | B&CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.14, 0.28", "0.42, 0.56");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.12, 0.24", "0.36, 0.48");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B&CIN | B&!CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.13, 0.26", "0.39, 0.52");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.15, 0.3", "0.45, 0.6");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.04, 0.08", "0.12, 0.16");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.045, 0.09", "0.135, 0.18");
                }
            }
        }
    }
}
