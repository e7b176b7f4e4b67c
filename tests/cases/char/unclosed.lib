library ("unclosed") {
    time_unit : "1ns";
    cell ("inv") {
        area : 1.0;
