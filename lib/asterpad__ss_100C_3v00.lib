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
        area : 9.768;
        cell_leakage_power : 0.0813573;
        leakage_power () {
            value : 0.158009;
            when : "!A";
        }
        leakage_power () {
            value : 0.00470587;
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
            capacitance : 0.005232;
            direction : "input";
            fall_capacitance : 0.005229;
            max_transition : 6.0;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005232;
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
                    values ("0.04775, 0.07393, 0.13909, 0.32175, 0.83533, 2.01944", \
                        "0.06424, 0.08967, 0.15487, 0.33811, 0.85217, 2.03536", \
                        "0.08466, 0.12438, 0.19590, 0.37873, 0.89297, 2.07609", \
                        "0.11606, 0.17243, 0.28009, 0.48424, 0.99656, 2.18068", \
                        "0.16069, 0.24182, 0.39388, 0.69191, 1.24462, 2.42461", \
                        "0.22772, 0.34743, 0.57171, 1.00186, 1.81037, 3.06582", \
                        "0.29863, 0.45770, 0.75895, 1.33582, 2.40344, 4.07693");
                }
                rise_transition ("delay_template") {
                    values ("0.03477, 0.06958, 0.16253, 0.42924, 1.18408, 2.92331", \
                        "0.04241, 0.07083, 0.16239, 0.42942, 1.18354, 2.92683", \
                        "0.06879, 0.10016, 0.17211, 0.42937, 1.18357, 2.92645", \
                        "0.10951, 0.15441, 0.24302, 0.45412, 1.18351, 2.92410", \
                        "0.18989, 0.25207, 0.37007, 0.61366, 1.22859, 2.92715", \
                        "0.35713, 0.45292, 0.62439, 0.95619, 1.61438, 3.04269", \
                        "0.59890, 0.72995, 0.96976, 1.40581, 2.24756, 3.65258");
                }
                cell_fall ("delay_template") {
                    values ("0.05434, 0.08444, 0.15837, 0.36418, 0.94228, 2.27497", \
                        "0.06759, 0.09670, 0.17119, 0.37812, 0.95681, 2.28961", \
                        "0.08551, 0.12747, 0.20607, 0.41291, 0.99211, 2.32536", \
                        "0.10951, 0.16816, 0.28219, 0.50564, 1.08293, 2.41558", \
                        "0.13810, 0.22122, 0.37888, 0.69478, 1.30324, 2.63021", \
                        "0.16676, 0.28748, 0.51568, 0.96143, 1.81947, 3.20238", \
                        "0.17552, 0.33433, 0.63729, 1.22790, 2.33980, 4.12889");
                }
                fall_transition ("delay_template") {
                    values ("0.03400, 0.06996, 0.16586, 0.44162, 1.21964, 3.01800", \
                        "0.03882, 0.07015, 0.16575, 0.44162, 1.22098, 3.01921", \
                        "0.06427, 0.09569, 0.17254, 0.44162, 1.22103, 3.01894", \
                        "0.10774, 0.15230, 0.24049, 0.46151, 1.22052, 3.01935", \
                        "0.19121, 0.25386, 0.37195, 0.61716, 1.25799, 3.01876", \
                        "0.36351, 0.46120, 0.63482, 0.96850, 1.63520, 3.11885", \
                        "0.61027, 0.74597, 0.99034, 1.43210, 2.27891, 3.70645");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.038417, 0.039929, 0.041115, 0.041733, 0.041979, 0.049779", \
                        "0.037921, 0.038860, 0.040202, 0.041263, 0.044001, 0.044353", \
                        "0.039998, 0.039710, 0.040011, 0.041838, 0.042584, 0.042752", \
                        "0.048281, 0.046395, 0.044188, 0.042628, 0.042155, 0.042581", \
                        "0.070708, 0.067118, 0.061158, 0.053677, 0.047824, 0.045005", \
                        "0.131697, 0.125728, 0.114526, 0.097003, 0.076640, 0.061675", \
                        "0.235041, 0.227451, 0.212165, 0.183920, 0.144380, 0.107906");
                }
                fall_power ("energy_template") {
                    values ("-0.014144, -0.012369, -0.010914, -0.010170, -0.009878, -0.009779", \
                        "-0.015294, -0.013925, -0.012117, -0.010754, -0.010107, -0.009875", \
                        "-0.013968, -0.013824, -0.012878, -0.011434, -0.010446, -0.010027", \
                        "-0.006266, -0.007949, -0.009639, -0.010381, -0.010196, -0.009956", \
                        "0.015828, 0.011960, 0.006109, -0.000535, -0.005394, -0.007710", \
                        "0.076549, 0.070327, 0.058853, 0.041004, 0.021459, 0.007556", \
                        "0.179863, 0.171896, 0.155924, 0.126601, 0.086723, 0.051228");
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
