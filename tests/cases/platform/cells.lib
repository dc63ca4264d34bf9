/* ---------------------------------------------------------------------------- */
/* cells.lib   cell groups of six row cells, quoted and bare                    */
/* ---------------------------------------------------------------------------- */

library ("asterpad_cases") {
    delay_model : table_lookup;
    cell ("asterpad__inv_1") {
        area : 5.8608;
    }
    cell (asterpad__buf_2) {
        area : 13.6752;
    }
    cell("asterpad__tie_1"){
        area : 5.8608;
    }
    cell ( "asterpad__tap_1" ) {
        area : 1.9536;
    }
    cell (asterpad__fill_1) {
        area : 1.9536;
    }
    cell ("asterpad__fill_2") {
        area : 3.9072;
    }
}
