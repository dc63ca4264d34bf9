/* ---------------------------------------------------------------------------- */
/* missing_cell.lib   no cell group for asterpad__inv_1                         */
/* ---------------------------------------------------------------------------- */

library ("asterpad_cases") {
    delay_model : table_lookup;
    comment : "cell (asterpad__inv_1) is named in a string";
    /* cell ("asterpad__inv_1") { area : 5.8608; } */
    cell ("asterpad__inv_10") {
        area : 5.8608;
    }
    cell (asterpad__buf_2) {
        area : 13.6752;
    }
    cell ("asterpad__tie_1") {
        area : 5.8608;
    }
    cell ("asterpad__tap_1") {
        area : 1.9536;
    }
    cell ("asterpad__fill_1") {
        area : 1.9536;
    }
    cell ("asterpad__fill_2") {
        area : 3.9072;
    }
}
