/* ---------------------------------------------------------------------------- */
/* cells.lib   cell and pin groups of six row cells, quoted and bare            */
/* ---------------------------------------------------------------------------- */

library ("asterpad_cases") {
    delay_model : table_lookup;
    cell ("asterpad__inv_1") {
        area : 5.8608;
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VNB") { pg_type : "pwell"; }
        pg_pin ("VPB") { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell (asterpad__buf_2) {
        area : 13.6752;
        pg_pin (VGND) { pg_type : primary_ground; }
        pg_pin (VNB) { pg_type : pwell; }
        pg_pin (VPB) { pg_type : nwell; }
        pg_pin (VPWR) { pg_type : primary_power; }
        pin (A) { direction : input; }
        pin (X) { direction : output; function : "A"; }
    }
    cell("asterpad__tie_1"){
        area : 5.8608;
        pg_pin("VGND"){ pg_type : "primary_ground"; }
        pg_pin("VNB"){ pg_type : "pwell"; }
        pg_pin("VPB"){ pg_type : "nwell"; }
        pg_pin("VPWR"){ pg_type : "primary_power"; }
        pin("HI"){ direction : "output"; function : "1"; }
        pin("LO"){ direction : "output"; function : "0"; }
    }
    cell ( "asterpad__tap_1" ) {
        area : 1.9536;
        pg_pin ( "VGND" ) { pg_type : "primary_ground"; }
        pg_pin ( "VNB" ) { pg_type : "pwell"; }
        pg_pin ( "VPB" ) { pg_type : "nwell"; }
        pg_pin ( "VPWR" ) { pg_type : "primary_power"; }
    }
    cell (asterpad__fill_1) {
        area : 1.9536;
        pg_pin (VGND) { pg_type : primary_ground; }
        pg_pin (VNB) { pg_type : pwell; }
        pg_pin (VPB) { pg_type : nwell; }
        pg_pin (VPWR) { pg_type : primary_power; }
    }
    cell ("asterpad__fill_2") {
        area : 3.9072;
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VNB") { pg_type : "pwell"; }
        pg_pin ("VPB") { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
    }
}
