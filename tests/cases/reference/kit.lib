/* Kit-like cells for the comparison tests: flat tables, indices cut short */
library ("kit_cases") {
    /* loads end at 0.0733 pF in the rise tables, slews start at 0.02 ns in rise_transition */
    cell ("kit_inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0742");
                    values ("2.0, 2.0", "2.0, 2.0");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0742");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
            }
        }
    }
    /* a word in an index */
    cell ("kit_garbled_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, x");
                    values ("2.0, 2.0", "2.0, 2.0");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0742");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
            }
        }
    }
    /* no fall_transition */
    cell ("kit_missing_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0742");
                    values ("2.0, 2.0", "2.0, 2.0");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
            }
        }
    }
    /* an index that falls */
    cell ("kit_falling_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0742, 0.0005");
                    values ("2.0, 2.0", "2.0, 2.0");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0742");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
            }
        }
    }
    /* slews beyond the grid */
    cell ("kit_apart_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0742");
                    values ("2.0, 2.0", "2.0, 2.0");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 1.5");
                    index_2 ("0.0005, 0.0733");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("2.0, 3.0");
                    index_2 ("0.0005, 0.0742");
                    values ("1.0, 1.0", "1.0, 1.0");
                }
            }
        }
    }
}
