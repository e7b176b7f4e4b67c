library ("cases") {
    cell ("fa_gdi_10") {
        area : 1.0;
    }
}
