/* asterpad__ss_100C_3v00: asterpad row cells at ss, 100 C, 3.00 V.             */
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

library ("asterpad__ss_100C_3v00") {
    bus_naming_style : "%s[%d]";
    capacitive_load_unit (1.0, "pf");
    current_unit : "1mA";
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 6.0;
    default_operating_conditions : "ss_100C_3v00";
    default_output_pin_cap : 0.0;
    delay_model : table_lookup;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    leakage_power_unit : "1nW";
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 3.0;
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
    voltage_map ("VPB", 3.0);
    voltage_map ("VPWR", 3.0);
    voltage_unit : "1V";
    operating_conditions ("ss_100C_3v00") {
        process : 1.0;
        temperature : 100.0;
        tree_type : "balanced_tree";
        voltage : 3.0;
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
        cell_leakage_power : 0.0689943;
        leakage_power () {
            value : 0.135833;
            when : "!A";
        }
        leakage_power () {
            value : 0.00215598;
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
            capacitance : 0.003982;
            direction : "input";
            fall_capacitance : 0.003981;
            max_transition : 6.0;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003982;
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
                    values ("0.05348, 0.08588, 0.16766, 0.39845, 1.04903, 2.54922", \
                        "0.07019, 0.10175, 0.18387, 0.41548, 1.06614, 2.56641", \
                        "0.09564, 0.14089, 0.22521, 0.45655, 1.10774, 2.60804", \
                        "0.13371, 0.19871, 0.32197, 0.56312, 1.21340, 2.71216", \
                        "0.19066, 0.28377, 0.45832, 0.79892, 1.46367, 2.96042", \
                        "0.28322, 0.42084, 0.67707, 1.17025, 2.09237, 3.60756", \
                        "0.39083, 0.57383, 0.91798, 1.57726, 2.80326, 4.70032");
                }
                rise_transition ("delay_template") {
                    values ("0.04181, 0.08533, 0.20160, 0.53508, 1.47899, 3.65651", \
                        "0.04722, 0.08544, 0.20165, 0.53570, 1.47825, 3.65490", \
                        "0.07585, 0.10975, 0.20624, 0.53569, 1.47908, 3.65540", \
                        "0.11912, 0.17085, 0.26935, 0.54778, 1.47971, 3.65416", \
                        "0.20397, 0.27361, 0.40955, 0.68663, 1.49677, 3.65666", \
                        "0.37929, 0.48582, 0.67718, 1.05940, 1.82474, 3.70884", \
                        "0.62881, 0.77668, 1.04297, 1.53330, 2.50185, 4.19965");
                }
                cell_fall ("delay_template") {
                    values ("0.06014, 0.09629, 0.18688, 0.44187, 1.15970, 2.81519", \
                        "0.07287, 0.10854, 0.19990, 0.45585, 1.17408, 2.82985", \
                        "0.09374, 0.14158, 0.23440, 0.49052, 1.20927, 2.86522", \
                        "0.11938, 0.18686, 0.31771, 0.58176, 1.29910, 2.95454", \
                        "0.14814, 0.24334, 0.42450, 0.78718, 1.51558, 3.16636", \
                        "0.17038, 0.30868, 0.57013, 1.08250, 2.06703, 3.72814", \
                        "0.16124, 0.34515, 0.69220, 1.36745, 2.65051, 4.69119");
                }
                fall_transition ("delay_template") {
                    values ("0.04139, 0.08616, 0.20572, 0.54926, 1.51943, 3.75915", \
                        "0.04494, 0.08617, 0.20573, 0.54924, 1.51999, 3.75912", \
                        "0.07208, 0.10768, 0.20901, 0.54938, 1.52015, 3.75968", \
                        "0.11773, 0.17022, 0.27095, 0.55965, 1.51937, 3.76056", \
                        "0.20419, 0.27599, 0.41524, 0.69911, 1.53704, 3.76155", \
                        "0.38034, 0.49181, 0.68922, 1.08147, 1.86595, 3.80799", \
                        "0.62884, 0.78378, 1.05997, 1.56626, 2.56337, 4.30353");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.030406, 0.031521, 0.032303, 0.032689, 0.032845, 0.036779", \
                        "0.029829, 0.030659, 0.031671, 0.032388, 0.032721, 0.035005", \
                        "0.031162, 0.031034, 0.031411, 0.032096, 0.033190, 0.033488", \
                        "0.037253, 0.035707, 0.034082, 0.033128, 0.033217, 0.033172", \
                        "0.054326, 0.050929, 0.046009, 0.040680, 0.036672, 0.034734", \
                        "0.101474, 0.095827, 0.086001, 0.071444, 0.056031, 0.045464", \
                        "0.181816, 0.174563, 0.160416, 0.135718, 0.103856, 0.076583");
                }
                fall_power ("energy_template") {
                    values ("-0.007623, -0.006372, -0.005440, -0.004979, -0.004798, -0.004737", \
                        "-0.008676, -0.007557, -0.006253, -0.005352, -0.004945, -0.004797", \
                        "-0.007913, -0.007693, -0.006862, -0.005815, -0.005159, -0.004892", \
                        "-0.002248, -0.003566, -0.004770, -0.005168, -0.005001, -0.004842", \
                        "0.014622, 0.011327, 0.006623, 0.001607, -0.001816, -0.003374", \
                        "0.061645, 0.056119, 0.046245, 0.031811, 0.016888, 0.006872", \
                        "0.142039, 0.134829, 0.120706, 0.095844, 0.064067, 0.037236");
                }
            }
        }
    }
    cell ("asterpad__buf_2") {
        area : 13.6752;
        cell_leakage_power : 0.206081;
        leakage_power () {
            value : 0.139973;
            when : "!A";
        }
        leakage_power () {
            value : 0.272189;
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
            capacitance : 0.00416;
            direction : "input";
            fall_capacitance : 0.00416;
            max_transition : 6.0;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00416;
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
                    values ("0.19021, 0.21624, 0.26953, 0.39303, 0.72037, 1.47121", \
                        "0.20238, 0.22837, 0.28156, 0.40504, 0.73256, 1.48304", \
                        "0.23743, 0.26315, 0.31591, 0.43926, 0.76704, 1.51828", \
                        "0.30885, 0.33623, 0.39180, 0.51648, 0.84387, 1.59496", \
                        "0.40068, 0.43133, 0.49311, 0.62445, 0.95320, 1.70379", \
                        "0.52893, 0.56541, 0.63770, 0.78690, 1.12216, 1.87229", \
                        "0.63712, 0.67956, 0.76369, 0.93614, 1.29754, 2.06412");
                }
                rise_transition ("delay_template") {
                    values ("0.05268, 0.07571, 0.12920, 0.28622, 0.75366, 1.84231", \
                        "0.05269, 0.07570, 0.12924, 0.28662, 0.75318, 1.84260", \
                        "0.05286, 0.07599, 0.12960, 0.28674, 0.75386, 1.84199", \
                        "0.06457, 0.08765, 0.13971, 0.29039, 0.75392, 1.84343", \
                        "0.08439, 0.10805, 0.16150, 0.30527, 0.75745, 1.84346", \
                        "0.12382, 0.14859, 0.20545, 0.34514, 0.77440, 1.84760", \
                        "0.17382, 0.20125, 0.26157, 0.40891, 0.82450, 1.87692");
                }
                cell_fall ("delay_template") {
                    values ("0.18861, 0.21605, 0.27355, 0.40977, 0.77176, 1.60039", \
                        "0.20434, 0.23169, 0.28903, 0.42528, 0.78734, 1.61621", \
                        "0.24595, 0.27293, 0.32974, 0.46592, 0.82829, 1.65752", \
                        "0.33243, 0.36039, 0.41895, 0.55565, 0.91781, 1.74717", \
                        "0.45602, 0.48674, 0.54949, 0.69059, 1.05479, 1.88332", \
                        "0.65846, 0.69487, 0.76724, 0.92077, 1.28835, 2.11778", \
                        "0.88373, 0.92617, 1.01030, 1.18450, 1.57267, 2.41571");
                }
                fall_transition ("delay_template") {
                    values ("0.04984, 0.07330, 0.12913, 0.29277, 0.77405, 1.89243", \
                        "0.04981, 0.07329, 0.12910, 0.29264, 0.77358, 1.89391", \
                        "0.05002, 0.07365, 0.12957, 0.29281, 0.77442, 1.89275", \
                        "0.05968, 0.08321, 0.13767, 0.29578, 0.77403, 1.89362", \
                        "0.07848, 0.10188, 0.15592, 0.30869, 0.77884, 1.89427", \
                        "0.11612, 0.14121, 0.19699, 0.34140, 0.79309, 1.90003", \
                        "0.16433, 0.19227, 0.25258, 0.39927, 0.83951, 1.92665");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.050008, 0.050088, 0.051395, 0.053337, 0.054529, 0.054994", \
                        "0.048789, 0.048840, 0.050073, 0.052024, 0.053255, 0.053737", \
                        "0.048561, 0.048385, 0.049198, 0.051010, 0.052486, 0.053124", \
                        "0.055507, 0.054143, 0.053512, 0.054202, 0.055558, 0.056384", \
                        "0.076157, 0.073048, 0.070404, 0.069072, 0.069412, 0.070144", \
                        "0.134406, 0.128743, 0.122256, 0.117095, 0.114428, 0.113949", \
                        "0.232388, 0.224981, 0.213777, 0.203526, 0.196372, 0.193333");
                }
                fall_power ("energy_template") {
                    values ("0.082288, 0.083003, 0.085131, 0.087788, 0.089381, 0.089994", \
                        "0.081415, 0.082062, 0.084083, 0.086756, 0.088410, 0.089057", \
                        "0.081380, 0.081737, 0.083297, 0.085919, 0.088658, 0.088744", \
                        "0.087818, 0.087046, 0.087152, 0.088790, 0.091270, 0.092420", \
                        "0.107639, 0.105185, 0.103342, 0.102801, 0.104254, 0.105528", \
                        "0.164247, 0.159154, 0.153709, 0.149502, 0.147846, 0.148181", \
                        "0.260910, 0.253961, 0.243927, 0.234865, 0.228695, 0.226581");
                }
            }
        }
    }
    cell ("asterpad__tie_1") {
        area : 5.8608;
        cell_leakage_power : 0.000000166534;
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
