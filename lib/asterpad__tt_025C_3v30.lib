/* asterpad__tt_025C_3v30: asterpad row cells at tt, 25 C, 3.30 V.              */
/* Characterised in ngspice on the cells' extracted netlists with the kit's     */
/* combined device models. Delays run from the input's 50 % crossing to         */
/* the output's 50 % crossing, and slews from 20 % to 80 % of the               */
/* swing, rising and falling alike. Each input edge is a straight ramp from     */
/* rail to rail whose 20 % to 80 % time is the slew. Pin capacitance is         */
/* the input's charge over its swing at the first grid point. Energies are      */
/* internal: from the supplies, less leakage and less the load's CV^2 on        */
/* the rising edge. Leakage is the DC power of every source in each input       */
/* state, with gmin at 1e-18. Written by asterpad-characterise; rebuild         */
/* with make views.                                                             */

library ("asterpad__tt_025C_3v30") {
    bus_naming_style : "%s[%d]";
    capacitive_load_unit (1.0, "pf");
    current_unit : "1mA";
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 6.0;
    default_operating_conditions : "tt_025C_3v30";
    default_output_pin_cap : 0.0;
    delay_model : table_lookup;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    leakage_power_unit : "1nW";
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 3.3;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    pulling_resistance_unit : "1kohm";
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    technology (cmos);
    time_unit : "1ns";
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 3.3);
    voltage_map ("VPWR", 3.3);
    voltage_unit : "1V";
    operating_conditions ("tt_025C_3v30") {
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
        voltage : 3.3;
    }
    lu_table_template ("delay_template") {
        index_1 ("0.03000, 0.08000, 0.20000, 0.50000, 1.20000, 3.00000, 6.00000");
        index_2 ("0.00100, 0.00400, 0.01200, 0.03500, 0.10000, 0.25000");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    power_lut_template ("energy_template") {
        index_1 ("0.03000, 0.08000, 0.20000, 0.50000, 1.20000, 3.00000, 6.00000");
        index_2 ("0.00100, 0.00400, 0.01200, 0.03500, 0.10000, 0.25000");
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("asterpad__inv_1") {
        area : 9.768;
        cell_leakage_power : 0.00594061;
        leakage_power () {
            value : 0.0118267;
            when : "!A";
        }
        leakage_power () {
            value : 0.0000544867;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.005331;
            direction : "input";
            fall_capacitance : 0.005328;
            max_transition : 6.0;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005331;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.25;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    values ("0.03685, 0.05600, 0.10420, 0.23874, 0.61646, 1.48686", \
                        "0.05057, 0.07218, 0.11971, 0.25455, 0.63247, 1.50294", \
                        "0.06885, 0.10049, 0.16065, 0.29433, 0.67188, 1.54275", \
                        "0.10029, 0.14531, 0.23042, 0.39904, 0.77353, 1.64233", \
                        "0.14952, 0.21509, 0.33666, 0.57274, 1.02049, 1.88196", \
                        "0.23826, 0.33482, 0.51530, 0.85895, 1.50156, 2.51893", \
                        "0.35461, 0.48176, 0.72404, 1.18794, 2.03539, 3.37982");
                }
                rise_transition ("delay_template") {
                    values ("0.02473, 0.04996, 0.11732, 0.31069, 0.85785, 2.12168", \
                        "0.03743, 0.05522, 0.11727, 0.31111, 0.85831, 2.12095", \
                        "0.05603, 0.08318, 0.13521, 0.31131, 0.85830, 2.12188", \
                        "0.09460, 0.12946, 0.20048, 0.35458, 0.85814, 2.11889", \
                        "0.16832, 0.21977, 0.31259, 0.50763, 0.94487, 2.12110", \
                        "0.32436, 0.40336, 0.54578, 0.80716, 1.33902, 2.34312", \
                        "0.55826, 0.66278, 0.86106, 1.22034, 1.87462, 3.00520");
                }
                cell_fall ("delay_template") {
                    values ("0.04053, 0.06248, 0.11682, 0.26752, 0.69002, 1.66378", \
                        "0.05070, 0.07445, 0.12853, 0.27987, 0.70284, 1.67690", \
                        "0.06129, 0.09535, 0.16134, 0.31161, 0.73447, 1.70859", \
                        "0.07316, 0.12079, 0.21252, 0.39779, 0.81717, 1.78946", \
                        "0.07873, 0.14614, 0.27386, 0.52814, 1.02217, 1.98507", \
                        "0.05824, 0.15525, 0.33983, 0.70029, 1.39244, 2.51654", \
                        "-0.00575, 0.12095, 0.36443, 0.84100, 1.73834, 3.19623");
                }
                fall_transition ("delay_template") {
                    values ("0.02369, 0.04922, 0.11729, 0.31305, 0.86652, 2.14268", \
                        "0.03397, 0.05310, 0.11730, 0.31280, 0.86661, 2.14270", \
                        "0.05426, 0.08063, 0.13363, 0.31316, 0.86643, 2.14248", \
                        "0.09536, 0.13083, 0.20135, 0.35581, 0.86617, 2.14352", \
                        "0.17270, 0.22562, 0.32031, 0.51633, 0.95370, 2.14370", \
                        "0.33576, 0.41810, 0.56465, 0.83195, 1.36843, 2.37057", \
                        "0.57878, 0.68915, 0.89338, 1.26367, 1.93133, 3.07315");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.046086, 0.047846, 0.049603, 0.050679, 0.058588, 0.051306", \
                        "0.046750, 0.047242, 0.048535, 0.049984, 0.050834, 0.054376", \
                        "0.052492, 0.051212, 0.050208, 0.050226, 0.051875, 0.052606", \
                        "0.070604, 0.067101, 0.062180, 0.057011, 0.053748, 0.052992", \
                        "0.116426, 0.110582, 0.100344, 0.085746, 0.070940, 0.061762", \
                        "0.237823, 0.229455, 0.213094, 0.183338, 0.143840, 0.108727", \
                        "0.441893, 0.431857, 0.410625, 0.367829, 0.298962, 0.225448");
                }
                fall_power ("energy_template") {
                    values ("-0.018568, -0.016448, -0.014405, -0.013216, -0.012725, -0.012557", \
                        "-0.018865, -0.017769, -0.015847, -0.014038, -0.013072, -0.012704", \
                        "-0.014196, -0.015052, -0.015204, -0.014301, -0.013317, -0.012830", \
                        "0.003100, -0.000471, -0.005042, -0.009073, -0.011160, -0.011903", \
                        "0.048371, 0.041962, 0.031056, 0.016641, 0.003489, -0.004352", \
                        "0.169244, 0.160026, 0.141760, 0.109686, 0.069795, 0.037124", \
                        "0.373135, 0.361611, 0.337783, 0.290378, 0.216808, 0.144044");
                }
            }
        }
    }
    cell ("asterpad__tie_1") {
        area : 5.8608;
        cell_leakage_power : 0.0000000457967;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("asterpad__tap_1") {
        area : 1.9536;
        cell_leakage_power : 0.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
    cell ("asterpad__fill_1") {
        area : 1.9536;
        cell_leakage_power : 0.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
    cell ("asterpad__fill_2") {
        area : 3.9072;
        cell_leakage_power : 0.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
    cell ("asterpad__fill_4") {
        area : 7.8144;
        cell_leakage_power : 0.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
    cell ("asterpad__fill_8") {
        area : 15.6288;
        cell_leakage_power : 0.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
}
