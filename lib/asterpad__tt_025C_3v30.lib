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
        area : 5.8608;
        cell_leakage_power : 0.00567001;
        leakage_power () {
            value : 0.0113196;
            when : "!A";
        }
        leakage_power () {
            value : 0.0000204024;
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
            capacitance : 0.004062;
            direction : "input";
            fall_capacitance : 0.004061;
            max_transition : 6.0;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004062;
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
                    values ("0.04121, 0.06538, 0.12668, 0.29913, 0.78405, 1.90247", \
                        "0.05670, 0.08155, 0.14251, 0.31519, 0.80048, 1.91797", \
                        "0.07858, 0.11550, 0.18406, 0.35563, 0.84076, 1.95961", \
                        "0.11723, 0.16909, 0.26800, 0.46173, 0.94335, 2.06048", \
                        "0.18060, 0.25588, 0.39505, 0.66910, 1.19233, 2.30190", \
                        "0.30051, 0.41166, 0.61805, 1.01124, 1.75631, 2.94498", \
                        "0.46416, 0.61121, 0.88881, 1.41842, 2.39161, 3.94925");
                }
                rise_transition ("delay_template") {
                    values ("0.03014, 0.06226, 0.14789, 0.39415, 1.09100, 2.69821", \
                        "0.04028, 0.06535, 0.14794, 0.39454, 1.09104, 2.69796", \
                        "0.06201, 0.09339, 0.15981, 0.39434, 1.09111, 2.69865", \
                        "0.10225, 0.14264, 0.22570, 0.42257, 1.09095, 2.69852", \
                        "0.17970, 0.23759, 0.34413, 0.57318, 1.14212, 2.69729", \
                        "0.34092, 0.43052, 0.58945, 0.89057, 1.51333, 2.83058", \
                        "0.57705, 0.69812, 0.92151, 1.32460, 2.09071, 3.41880");
                }
                cell_fall ("delay_template") {
                    values ("0.04420, 0.07043, 0.13625, 0.32088, 0.84000, 2.03710", \
                        "0.05500, 0.08215, 0.14802, 0.33328, 0.85282, 2.05004", \
                        "0.06644, 0.10573, 0.18032, 0.36465, 0.88415, 2.08133", \
                        "0.07795, 0.13258, 0.23829, 0.44920, 0.96531, 2.16112", \
                        "0.07939, 0.15676, 0.30317, 0.59673, 1.16484, 2.35269", \
                        "0.04265, 0.15485, 0.36614, 0.77908, 1.57861, 2.87006", \
                        "-0.05401, 0.09323, 0.37341, 0.91914, 1.94906, 3.62986");
                }
                fall_transition ("delay_template") {
                    values ("0.02843, 0.05990, 0.14380, 0.38510, 1.06728, 2.63854", \
                        "0.03724, 0.06249, 0.14384, 0.38496, 1.06674, 2.64083", \
                        "0.05980, 0.09029, 0.15593, 0.38521, 1.06685, 2.64142", \
                        "0.10256, 0.14345, 0.22576, 0.41643, 1.06682, 2.64097", \
                        "0.18235, 0.24231, 0.35132, 0.58051, 1.12722, 2.64055", \
                        "0.34784, 0.44157, 0.60659, 0.91408, 1.53912, 2.79933", \
                        "0.58884, 0.71679, 0.94904, 1.36659, 2.14286, 3.46124");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.036385, 0.037788, 0.039026, 0.039730, 0.044865, 0.045000", \
                        "0.036584, 0.037118, 0.038210, 0.039256, 0.039822, 0.040035", \
                        "0.040689, 0.039708, 0.039111, 0.039314, 0.040448, 0.039987", \
                        "0.054355, 0.051349, 0.047411, 0.044098, 0.041577, 0.041214", \
                        "0.089857, 0.084522, 0.075720, 0.064009, 0.053145, 0.046545", \
                        "0.183803, 0.176099, 0.161060, 0.135639, 0.104026, 0.078051", \
                        "0.342871, 0.333133, 0.313299, 0.274746, 0.217078, 0.159474");
                }
                fall_power ("energy_template") {
                    values ("-0.010599, -0.009019, -0.007663, -0.006925, -0.006625, -0.006524", \
                        "-0.011113, -0.010132, -0.008663, -0.007447, -0.006837, -0.006614", \
                        "-0.007870, -0.008435, -0.008375, -0.007638, -0.006986, -0.006686", \
                        "0.005123, 0.002183, -0.001323, -0.004162, -0.005559, -0.006071", \
                        "0.039983, 0.034342, 0.025247, 0.014033, 0.004384, -0.001065", \
                        "0.133847, 0.125389, 0.109248, 0.082535, 0.051462, 0.027332", \
                        "0.292628, 0.282076, 0.260522, 0.219119, 0.159074, 0.102809");
                }
            }
        }
    }
    cell ("asterpad__buf_2") {
        area : 13.6752;
        cell_leakage_power : 0.0170102;
        leakage_power () {
            value : 0.0113609;
            when : "!A";
        }
        leakage_power () {
            value : 0.0226596;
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
            capacitance : 0.00424;
            direction : "input";
            fall_capacitance : 0.004239;
            max_transition : 6.0;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00424;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    values ("0.13931, 0.15754, 0.19573, 0.28659, 0.53037, 1.09039", \
                        "0.15077, 0.16897, 0.20704, 0.29785, 0.54172, 1.10169", \
                        "0.18305, 0.20095, 0.23853, 0.32890, 0.57281, 1.13280", \
                        "0.23162, 0.25129, 0.29197, 0.38413, 0.62752, 1.18741", \
                        "0.28989, 0.31226, 0.35735, 0.45455, 0.69746, 1.25626", \
                        "0.34683, 0.37396, 0.42724, 0.53947, 0.79272, 1.35377", \
                        "0.35400, 0.38557, 0.44843, 0.57730, 0.85241, 1.43638");
                }
                rise_transition ("delay_template") {
                    values ("0.03717, 0.05378, 0.09297, 0.20952, 0.55505, 1.35821", \
                        "0.03715, 0.05380, 0.09303, 0.20954, 0.55501, 1.35757", \
                        "0.03906, 0.05527, 0.09405, 0.20982, 0.55515, 1.35859", \
                        "0.04995, 0.06644, 0.10470, 0.21517, 0.55546, 1.35875", \
                        "0.06804, 0.08433, 0.12352, 0.22755, 0.55908, 1.35914", \
                        "0.10322, 0.12114, 0.16175, 0.26676, 0.58228, 1.36791", \
                        "0.14774, 0.16770, 0.21133, 0.32105, 0.63202, 1.41197");
                }
                cell_fall ("delay_template") {
                    values ("0.13869, 0.15832, 0.19975, 0.29822, 0.55987, 1.15923", \
                        "0.15445, 0.17395, 0.21519, 0.31364, 0.57536, 1.17476", \
                        "0.19588, 0.21493, 0.25551, 0.35362, 0.61557, 1.21520", \
                        "0.27032, 0.29080, 0.33354, 0.43335, 0.69486, 1.29432", \
                        "0.38804, 0.41119, 0.45774, 0.56045, 0.82239, 1.42149", \
                        "0.59554, 0.62339, 0.67863, 0.79477, 1.06538, 1.66539", \
                        "0.85014, 0.88254, 0.94749, 1.08128, 1.37158, 1.99583");
                }
                fall_transition ("delay_template") {
                    values ("0.03526, 0.05172, 0.09085, 0.20552, 0.54320, 1.33091", \
                        "0.03526, 0.05178, 0.09085, 0.20557, 0.54360, 1.32999", \
                        "0.03632, 0.05278, 0.09172, 0.20568, 0.54338, 1.33093", \
                        "0.04683, 0.06302, 0.10105, 0.21067, 0.54396, 1.32970", \
                        "0.06430, 0.08077, 0.11796, 0.22150, 0.54813, 1.33147", \
                        "0.09886, 0.11766, 0.15782, 0.25845, 0.56929, 1.33971", \
                        "0.14274, 0.16391, 0.20895, 0.31383, 0.61957, 1.38297");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.060809, 0.060486, 0.061670, 0.064040, 0.065685, 0.066350", \
                        "0.059509, 0.059144, 0.060156, 0.062466, 0.064235, 0.064977", \
                        "0.062424, 0.061398, 0.061325, 0.062864, 0.064772, 0.065757", \
                        "0.078666, 0.075747, 0.073513, 0.072914, 0.074010, 0.075051", \
                        "0.122169, 0.116531, 0.111020, 0.106866, 0.105380, 0.105684", \
                        "0.238516, 0.229881, 0.217783, 0.207077, 0.199643, 0.196707", \
                        "0.430144, 0.419952, 0.401384, 0.381711, 0.365887, 0.357182");
                }
                fall_power ("energy_template") {
                    values ("0.101032, 0.101445, 0.103592, 0.106610, 0.108520, 0.114018", \
                        "0.100092, 0.100357, 0.102268, 0.105287, 0.107349, 0.108186", \
                        "0.102919, 0.102519, 0.103382, 0.105911, 0.109289, 0.110358", \
                        "0.118753, 0.116481, 0.115170, 0.115756, 0.118203, 0.119131", \
                        "0.161499, 0.156492, 0.151751, 0.148828, 0.148645, 0.149821", \
                        "0.276650, 0.268492, 0.257408, 0.247855, 0.241904, 0.240143", \
                        "0.467414, 0.457556, 0.439909, 0.421368, 0.407056, 0.399739");
                }
            }
        }
    }
    cell ("asterpad__tie_1") {
        area : 5.8608;
        cell_leakage_power : 0.0000000515213;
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
