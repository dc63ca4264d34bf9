/* asterpad__tt_025C_3v30: asterpad row cells at tt, 25 C, 3.30 V.              */
/* Characterised in ngspice on the cells' extracted netlists with the kit's     */
/* combined device models. Delays run from the input's 50 % crossing to         */
/* the output's 50 % crossing, and slews from 20 % to 80 % of the               */
/* swing, rising and falling alike. Each input edge is a straight ramp from     */
/* rail to rail whose 20 % to 80 % time is the slew. Pin capacitance is         */
/* the input's charge over its swing at the first grid point.                   */
/* Energies are internal. They sum the charge that each energised supply        */
/* (VPWR and VPB) gives, times its voltage, less leakage and less the load's    */
/* CV^2 on the rising edge.                                                     */
/* VPB is counted because a placed row's taps tie it to VPWR, which then        */
/* gives the PMOS devices' well charge. One edge draws that charge and          */
/* the opposite edge returns it.                                                */
/* Leakage is the DC power of every source in each input state, with gmin       */
/* at 1e-18. Written by asterpad-characterise; rebuild with make views.         */
/* Flip-flops: the setup (hold) is the least time between the D and the         */
/* clock 50 % points for which Q still takes the new (old) value within         */
/* 10 % of its own clock-to-Q delay. It is searched on 5 clock by 5 data        */
/* slews with Q at 0.012 pF, and the least high and low clock pulses, between   */
/* their 50 % points, are judged alike. The Q arc's energy is the clock         */
/* edge's less the CLK pin's rise energy at the same slew, so that the two      */
/* add up to the edge once. D's energy is taken with CLK low. Leakage           */
/* states include the stored value, as Q.                                       */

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
        index_1 ("0.03000, 0.06470, 0.12500, 0.20000, 0.43800, 0.88700, 1.65000, 2.78000, 4.29000, 6.00000");
        index_2 ("0.00100, 0.00179, 0.00273, 0.00393, 0.00642, 0.01200, 0.02330, 0.04790, 0.10600, 0.25000");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    power_lut_template ("energy_template") {
        index_1 ("0.03000, 0.06470, 0.12500, 0.20000, 0.43800, 0.88700, 1.65000, 2.78000, 4.29000, 6.00000");
        index_2 ("0.00100, 0.00179, 0.00273, 0.00393, 0.00642, 0.01200, 0.02330, 0.04790, 0.10600, 0.25000");
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("constraint_template") {
        index_1 ("0.03000, 0.20000, 0.43800, 0.88700, 1.65000");
        index_2 ("0.03000, 0.20000, 0.43800, 0.88700, 1.65000");
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
    }
    lu_table_template ("pulse_template") {
        index_1 ("0.03000, 0.20000, 0.43800, 0.88700, 1.65000");
        variable_1 : "related_pin_transition";
    }
    power_lut_template ("pin_energy_template") {
        index_1 ("0.03000, 0.06470, 0.12500, 0.20000, 0.43800, 0.88700, 1.65000, 2.78000, 4.29000, 6.00000");
        variable_1 : "input_transition_time";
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
                    values ("0.04121, 0.04772, 0.05532, 0.06483, 0.08418, 0.12668, 0.21162, 0.39547, 0.82833, 1.90247", \
                        "0.05291, 0.05919, 0.06649, 0.07579, 0.09498, 0.13748, 0.22260, 0.40656, 0.84016, 1.91424", \
                        "0.06589, 0.07511, 0.08493, 0.09610, 0.11568, 0.15761, 0.24259, 0.42652, 0.86046, 1.93439", \
                        "0.07858, 0.08940, 0.10111, 0.11472, 0.13941, 0.18406, 0.26819, 0.45177, 0.88541, 1.95961", \
                        "0.11031, 0.12487, 0.14044, 0.15837, 0.19134, 0.25369, 0.35296, 0.53460, 0.96639, 2.03887", \
                        "0.15474, 0.17443, 0.19542, 0.21945, 0.26304, 0.34371, 0.47521, 0.69556, 1.12409, 2.19380", \
                        "0.21402, 0.23970, 0.26712, 0.29850, 0.35549, 0.45967, 0.62581, 0.90745, 1.40008, 2.46069", \
                        "0.28730, 0.31931, 0.35349, 0.39281, 0.46399, 0.59464, 0.80136, 1.14351, 1.75490, 2.86501", \
                        "0.37382, 0.41190, 0.45277, 0.49999, 0.58567, 0.74337, 0.99244, 1.40131, 2.11998, 3.41273", \
                        "0.46416, 0.50745, 0.55405, 0.60815, 0.70689, 0.88881, 1.17684, 1.64894, 2.46590, 3.94925");
                }
                rise_transition ("delay_template") {
                    values ("0.03014, 0.03863, 0.04865, 0.06151, 0.08822, 0.14789, 0.26914, 0.53284, 1.15511, 2.69821", \
                        "0.03602, 0.04246, 0.05087, 0.06231, 0.08814, 0.14795, 0.26916, 0.53274, 1.15446, 2.69868", \
                        "0.05086, 0.05852, 0.06506, 0.07428, 0.09551, 0.14929, 0.26893, 0.53279, 1.15482, 2.69854", \
                        "0.06201, 0.07126, 0.08124, 0.09282, 0.11218, 0.15981, 0.27003, 0.53278, 1.15542, 2.69865", \
                        "0.09435, 0.10558, 0.11782, 0.13244, 0.16015, 0.21284, 0.30598, 0.53933, 1.15543, 2.69845", \
                        "0.14712, 0.16214, 0.17807, 0.19623, 0.22955, 0.29470, 0.40542, 0.61073, 1.16525, 2.69698", \
                        "0.22287, 0.24332, 0.26483, 0.28884, 0.33235, 0.41104, 0.54310, 0.77996, 1.27265, 2.69828", \
                        "0.32257, 0.34849, 0.37571, 0.40731, 0.46275, 0.56248, 0.71821, 0.99446, 1.51231, 2.79892", \
                        "0.44499, 0.47602, 0.50935, 0.54803, 0.61691, 0.73977, 0.92896, 1.24076, 1.83689, 3.05784", \
                        "0.57705, 0.61253, 0.65119, 0.69578, 0.77667, 0.92151, 1.14292, 1.49863, 2.15274, 3.41880");
                }
                cell_fall ("delay_template") {
                    values ("0.04420, 0.05131, 0.05955, 0.06984, 0.09067, 0.13625, 0.22720, 0.42399, 0.88789, 2.03710", \
                        "0.05248, 0.05945, 0.06749, 0.07766, 0.09848, 0.14428, 0.23556, 0.43266, 0.89678, 2.04602", \
                        "0.06040, 0.07016, 0.08066, 0.09275, 0.11425, 0.15962, 0.25086, 0.44810, 0.91231, 2.06183", \
                        "0.06644, 0.07792, 0.09037, 0.10492, 0.13155, 0.18032, 0.27090, 0.46790, 0.93206, 2.08133", \
                        "0.07655, 0.09188, 0.10832, 0.12740, 0.16259, 0.22949, 0.33773, 0.53344, 0.99607, 2.14452", \
                        "0.08098, 0.10138, 0.12306, 0.14819, 0.19400, 0.27975, 0.42058, 0.66085, 1.12160, 2.26633", \
                        "0.07348, 0.09966, 0.12752, 0.15974, 0.21839, 0.32753, 0.50367, 0.80596, 1.34440, 2.47906", \
                        "0.04853, 0.08062, 0.11509, 0.15507, 0.22753, 0.36217, 0.57817, 0.94220, 1.60191, 2.80523", \
                        "0.00431, 0.04214, 0.08317, 0.13052, 0.21748, 0.37764, 0.63515, 1.06563, 1.83303, 3.24214", \
                        "-0.05401, -0.01048, 0.03616, 0.09023, 0.18941, 0.37341, 0.66847, 1.16045, 2.02838, 3.62986");
                }
                fall_transition ("delay_template") {
                    values ("0.02843, 0.03671, 0.04658, 0.05914, 0.08527, 0.14380, 0.26229, 0.52053, 1.12917, 2.63854", \
                        "0.03325, 0.03979, 0.04829, 0.05972, 0.08526, 0.14382, 0.26231, 0.52044, 1.12994, 2.64072", \
                        "0.04715, 0.05466, 0.06217, 0.07135, 0.09229, 0.14501, 0.26224, 0.52045, 1.13028, 2.64043", \
                        "0.05980, 0.06874, 0.07849, 0.08972, 0.10960, 0.15593, 0.26390, 0.52037, 1.12986, 2.64142", \
                        "0.09437, 0.10581, 0.11812, 0.13262, 0.15998, 0.21223, 0.30271, 0.52851, 1.12952, 2.64122", \
                        "0.14880, 0.16458, 0.18105, 0.19976, 0.23380, 0.29891, 0.40933, 0.60807, 1.14304, 2.64098", \
                        "0.22706, 0.24827, 0.27059, 0.29565, 0.34047, 0.42134, 0.55443, 0.79146, 1.26596, 2.64550", \
                        "0.32905, 0.35620, 0.38494, 0.41765, 0.47523, 0.57826, 0.73826, 1.01626, 1.53382, 2.76566", \
                        "0.45415, 0.48738, 0.52252, 0.56253, 0.63421, 0.76147, 0.95676, 1.27595, 1.87507, 3.05467", \
                        "0.58884, 0.62653, 0.66703, 0.71419, 0.79815, 0.94904, 1.17863, 1.54422, 2.20524, 3.46124");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.036385, 0.036872, 0.037327, 0.037767, 0.038363, 0.039026, 0.039525, 0.039848, 0.045293, 0.045000", \
                        "0.036299, 0.036518, 0.036779, 0.037088, 0.037610, 0.038345, 0.039038, 0.039559, 0.039886, 0.042876", \
                        "0.037882, 0.037776, 0.037720, 0.037727, 0.037843, 0.038216, 0.038772, 0.040445, 0.039753, 0.041322", \
                        "0.040689, 0.040330, 0.040014, 0.039721, 0.039362, 0.039111, 0.039163, 0.039450, 0.039769, 0.039987", \
                        "0.051376, 0.050505, 0.049646, 0.048748, 0.047333, 0.045344, 0.043887, 0.041873, 0.041426, 0.040850", \
                        "0.073629, 0.072248, 0.070802, 0.069193, 0.066470, 0.062459, 0.056968, 0.051432, 0.046617, 0.043580", \
                        "0.113120, 0.111300, 0.109335, 0.107067, 0.103003, 0.096012, 0.086642, 0.075093, 0.062685, 0.052693", \
                        "0.172227, 0.170106, 0.167619, 0.164779, 0.159579, 0.150197, 0.136317, 0.117649, 0.095157, 0.073280", \
                        "0.252244, 0.249502, 0.246792, 0.243595, 0.237379, 0.225798, 0.207792, 0.181571, 0.147292, 0.109814", \
                        "0.342871, 0.340207, 0.336975, 0.333458, 0.326642, 0.313299, 0.292010, 0.259233, 0.213483, 0.159474");
                }
                fall_power ("energy_template") {
                    values ("-0.010599, -0.010044, -0.009532, -0.009043, -0.008382, -0.007663, -0.007139, -0.006805, -0.006617, -0.006524", \
                        "-0.011208, -0.010844, -0.010450, -0.010023, -0.009350, -0.008461, -0.007676, -0.007111, -0.006767, -0.006591", \
                        "-0.010243, -0.010195, -0.010093, -0.009924, -0.009553, -0.008885, -0.008096, -0.007402, -0.006926, -0.006664", \
                        "-0.007870, -0.008108, -0.008294, -0.008433, -0.008521, -0.008375, -0.007948, -0.007410, -0.006960, -0.006686", \
                        "0.002224, 0.001378, 0.000555, -0.000280, -0.001537, -0.003171, -0.004596, -0.005550, -0.006057, -0.006285", \
                        "0.024100, 0.022649, 0.021142, 0.019480, 0.016693, 0.012458, 0.007615, 0.002790, -0.001201, -0.003848", \
                        "0.063185, 0.061222, 0.059110, 0.056688, 0.052387, 0.045047, 0.035524, 0.024431, 0.013224, 0.004255", \
                        "0.122271, 0.119879, 0.117271, 0.114217, 0.108633, 0.098544, 0.083815, 0.064805, 0.043138, 0.022964", \
                        "0.201962, 0.199208, 0.196187, 0.192616, 0.185961, 0.173494, 0.154222, 0.126641, 0.092256, 0.056550", \
                        "0.292628, 0.289613, 0.286267, 0.282302, 0.274810, 0.260522, 0.237710, 0.202597, 0.155468, 0.102809");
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
                    values ("0.13931, 0.14450, 0.15027, 0.15715, 0.17016, 0.19573, 0.24164, 0.33537, 0.55293, 1.09039", \
                        "0.14699, 0.15217, 0.15793, 0.16480, 0.17779, 0.20331, 0.24917, 0.34291, 0.56041, 1.09783", \
                        "0.16275, 0.16791, 0.17365, 0.18047, 0.19336, 0.21875, 0.26451, 0.35823, 0.57591, 1.11352", \
                        "0.18305, 0.18815, 0.19381, 0.20057, 0.21334, 0.23853, 0.28406, 0.37760, 0.59522, 1.13280", \
                        "0.22388, 0.22944, 0.23558, 0.24286, 0.25663, 0.28344, 0.33014, 0.42391, 0.64095, 1.17827", \
                        "0.26881, 0.27499, 0.28169, 0.28959, 0.30438, 0.33325, 0.38217, 0.47643, 0.69353, 1.23006", \
                        "0.31190, 0.31885, 0.32645, 0.33525, 0.35167, 0.38322, 0.43663, 0.53427, 0.75100, 1.28714", \
                        "0.34326, 0.35101, 0.35949, 0.36939, 0.38768, 0.42234, 0.48088, 0.58548, 0.80723, 1.34446", \
                        "0.35757, 0.36606, 0.37537, 0.38630, 0.40659, 0.44477, 0.50823, 0.62136, 0.85099, 1.39889", \
                        "0.35400, 0.36308, 0.37311, 0.38494, 0.40690, 0.44843, 0.51660, 0.63759, 0.87620, 1.43638");
                }
                rise_transition ("delay_template") {
                    values ("0.03717, 0.04182, 0.04708, 0.05341, 0.06590, 0.09297, 0.14922, 0.27730, 0.58666, 1.35821", \
                        "0.03717, 0.04183, 0.04708, 0.05344, 0.06594, 0.09301, 0.14915, 0.27730, 0.58691, 1.35904", \
                        "0.03718, 0.04187, 0.04715, 0.05353, 0.06604, 0.09316, 0.14930, 0.27721, 0.58691, 1.35895", \
                        "0.03906, 0.04357, 0.04868, 0.05492, 0.06728, 0.09405, 0.14983, 0.27747, 0.58692, 1.35859", \
                        "0.04810, 0.05259, 0.05785, 0.06428, 0.07673, 0.10286, 0.15609, 0.27994, 0.58731, 1.35871", \
                        "0.06033, 0.06476, 0.06985, 0.07628, 0.08915, 0.11532, 0.16621, 0.28557, 0.58964, 1.35906", \
                        "0.07802, 0.08267, 0.08781, 0.09422, 0.10705, 0.13433, 0.18499, 0.29853, 0.59381, 1.36010", \
                        "0.09938, 0.10444, 0.11002, 0.11678, 0.12978, 0.15767, 0.20985, 0.32139, 0.60926, 1.36599", \
                        "0.12367, 0.12889, 0.13492, 0.14220, 0.15597, 0.18420, 0.23847, 0.35034, 0.63448, 1.38501", \
                        "0.14774, 0.15314, 0.15944, 0.16727, 0.18201, 0.21133, 0.26675, 0.38014, 0.66196, 1.41197");
                }
                cell_fall ("delay_template") {
                    values ("0.13869, 0.14427, 0.15049, 0.15790, 0.17195, 0.19975, 0.24964, 0.35067, 0.58390, 1.15923", \
                        "0.14939, 0.15495, 0.16114, 0.16852, 0.18252, 0.21024, 0.26009, 0.36116, 0.59443, 1.16976", \
                        "0.16989, 0.17541, 0.18156, 0.18887, 0.20275, 0.23031, 0.28008, 0.38120, 0.61462, 1.19008", \
                        "0.19588, 0.20129, 0.20731, 0.21452, 0.22821, 0.25551, 0.30506, 0.40610, 0.63959, 1.21520", \
                        "0.25730, 0.26312, 0.26950, 0.27708, 0.29150, 0.31991, 0.37048, 0.47162, 0.70471, 1.28036", \
                        "0.34039, 0.34680, 0.35376, 0.36192, 0.37725, 0.40707, 0.45888, 0.56083, 0.79469, 1.36938", \
                        "0.44802, 0.45518, 0.46298, 0.47211, 0.48909, 0.52168, 0.57691, 0.68103, 0.91396, 1.48944", \
                        "0.57368, 0.58164, 0.59036, 0.60054, 0.61945, 0.65546, 0.71587, 0.82567, 1.06326, 1.63837", \
                        "0.71293, 0.72162, 0.73115, 0.74244, 0.76327, 0.80299, 0.86887, 0.98616, 1.23171, 1.81597", \
                        "0.85014, 0.85949, 0.86974, 0.88186, 0.90456, 0.94749, 1.01841, 1.14367, 1.39712, 1.99583");
                }
                fall_transition ("delay_template") {
                    values ("0.03526, 0.03985, 0.04505, 0.05137, 0.06382, 0.09085, 0.14635, 0.27155, 0.57485, 1.33091", \
                        "0.03524, 0.03986, 0.04505, 0.05137, 0.06385, 0.09083, 0.14629, 0.27153, 0.57485, 1.32998", \
                        "0.03530, 0.03993, 0.04516, 0.05152, 0.06400, 0.09103, 0.14639, 0.27152, 0.57485, 1.32970", \
                        "0.03632, 0.04089, 0.04611, 0.05242, 0.06483, 0.09172, 0.14681, 0.27174, 0.57485, 1.33093", \
                        "0.04507, 0.04951, 0.05460, 0.06084, 0.07317, 0.09937, 0.15236, 0.27423, 0.57508, 1.33069", \
                        "0.05681, 0.06132, 0.06636, 0.07258, 0.08485, 0.11022, 0.16129, 0.27999, 0.57773, 1.33026", \
                        "0.07409, 0.07892, 0.08436, 0.09080, 0.10323, 0.12903, 0.17801, 0.29060, 0.58254, 1.33211", \
                        "0.09511, 0.10048, 0.10637, 0.11332, 0.12660, 0.15349, 0.20301, 0.31249, 0.59605, 1.33654", \
                        "0.11899, 0.12450, 0.13094, 0.13864, 0.15297, 0.18124, 0.23268, 0.34068, 0.62139, 1.35310", \
                        "0.14274, 0.14865, 0.15525, 0.16343, 0.17897, 0.20895, 0.26226, 0.37069, 0.64971, 1.38297");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.060809, 0.060577, 0.060468, 0.060482, 0.060758, 0.061670, 0.063133, 0.064652, 0.065747, 0.066350", \
                        "0.059724, 0.059486, 0.059370, 0.059368, 0.059611, 0.060452, 0.061872, 0.063418, 0.064572, 0.065217", \
                        "0.059654, 0.059383, 0.059224, 0.059160, 0.059267, 0.059890, 0.061140, 0.062714, 0.064039, 0.064823", \
                        "0.062424, 0.061990, 0.061660, 0.061408, 0.061193, 0.061325, 0.062117, 0.063482, 0.064855, 0.065757", \
                        "0.075109, 0.074118, 0.073287, 0.072545, 0.071577, 0.070624, 0.070242, 0.070715, 0.071786, 0.072772", \
                        "0.102244, 0.100635, 0.099143, 0.097733, 0.095821, 0.093523, 0.091576, 0.090495, 0.090548, 0.091229", \
                        "0.151213, 0.149055, 0.146855, 0.144544, 0.141197, 0.137065, 0.133112, 0.129808, 0.127926, 0.127565", \
                        "0.224318, 0.221809, 0.219102, 0.216055, 0.211076, 0.204483, 0.198066, 0.192060, 0.187487, 0.185220", \
                        "0.321341, 0.318590, 0.315559, 0.312007, 0.305775, 0.296362, 0.286958, 0.277826, 0.269963, 0.265040", \
                        "0.430144, 0.427266, 0.424023, 0.420172, 0.413155, 0.401384, 0.388807, 0.376522, 0.365168, 0.357182");
                }
                fall_power ("energy_template") {
                    values ("0.101032, 0.101020, 0.101152, 0.101428, 0.102124, 0.103592, 0.105519, 0.107326, 0.108590, 0.114018", \
                        "0.100220, 0.100182, 0.100278, 0.100516, 0.101141, 0.102520, 0.104420, 0.106283, 0.107616, 0.110572", \
                        "0.100347, 0.100255, 0.100283, 0.100435, 0.100907, 0.102061, 0.103851, 0.105826, 0.107364, 0.108246", \
                        "0.102919, 0.102676, 0.102551, 0.102516, 0.102672, 0.103382, 0.104831, 0.106731, 0.108407, 0.110358", \
                        "0.115292, 0.114512, 0.113880, 0.113343, 0.112757, 0.112373, 0.112719, 0.114442, 0.116057, 0.116810", \
                        "0.142017, 0.140327, 0.139039, 0.138122, 0.136328, 0.134862, 0.133678, 0.133469, 0.134344, 0.135548", \
                        "0.189958, 0.187963, 0.186110, 0.183886, 0.181077, 0.177544, 0.174149, 0.171926, 0.171081, 0.171494", \
                        "0.262480, 0.260158, 0.257608, 0.254680, 0.250121, 0.244219, 0.238480, 0.233367, 0.229935, 0.228725", \
                        "0.358965, 0.356348, 0.353417, 0.350072, 0.344202, 0.335413, 0.326718, 0.318396, 0.311750, 0.308051", \
                        "0.467414, 0.464560, 0.461407, 0.457773, 0.451085, 0.439909, 0.428079, 0.416570, 0.406440, 0.399739");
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
    cell ("asterpad__dff_1") {
        area : 44.9328;
        cell_leakage_power : 0.0516406;
        leakage_power () {
            value : 0.0458546;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0691997;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.045657;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0458532;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.0458547;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0687249;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.046128;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.045853;
            when : "CLK&D&Q";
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
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.004273;
            clock : true;
            direction : "input";
            fall_capacitance : 0.004273;
            max_transition : 1.65;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004273;
            internal_power () {
                rise_power ("pin_energy_template") {
                    values ("0.125666, 0.124680, 0.124164, 0.124815, 0.131930, 0.150678, 0.188883, 0.249042, 0.332260, 0.427965");
                }
                fall_power ("pin_energy_template") {
                    values ("0.169557, 0.168670, 0.168361, 0.169230, 0.176625, 0.196138, 0.233857, 0.293868, 0.377093, 0.472800");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_template") {
                    values ("0.28704, 0.32353, 0.39374, 0.48628, 0.58192");
                }
                fall_constraint ("pulse_template") {
                    values ("0.27647, 0.33504, 0.43977, 0.58875, 0.78742");
                }
            }
        }
        pin ("D") {
            capacitance : 0.004137;
            direction : "input";
            fall_capacitance : 0.004136;
            max_transition : 1.65;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004137;
            internal_power () {
                rise_power ("pin_energy_template") {
                    values ("0.081346, 0.080966, 0.081341, 0.082787, 0.090862, 0.110656, 0.149256, 0.210505, 0.294557, 0.390916");
                }
                fall_power ("pin_energy_template") {
                    values ("0.136782, 0.136712, 0.137575, 0.139625, 0.149087, 0.170571, 0.211165, 0.274264, 0.360042, 0.457903");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    values ("0.11586, 0.15925, 0.20722, 0.26322, 0.32339", \
                        "0.08133, 0.12473, 0.16979, 0.22218, 0.28076", \
                        "0.05164, 0.09396, 0.13626, 0.18605, 0.25312", \
                        "0.02124, 0.06495, 0.10880, 0.17421, 0.23382", \
                        "0.00000, 0.06115, 0.08027, 0.12970, 0.19782");
                }
                fall_constraint ("constraint_template") {
                    values ("0.01622, 0.07018, 0.13513, 0.22719, 0.35506", \
                        "-0.02453, 0.02741, 0.09157, 0.18420, 0.31199", \
                        "-0.08094, -0.02829, 0.03486, 0.12822, 0.26569", \
                        "-0.14436, -0.08796, -0.02432, 0.05933, 0.19800", \
                        "-0.20317, -0.15619, -0.10086, 0.00000, 0.11465");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    values ("-0.06059, -0.10119, -0.14030, -0.18776, -0.22236", \
                        "-0.02569, -0.06465, -0.10792, -0.15229, -0.19330", \
                        "0.00265, -0.03700, -0.06972, -0.11638, -0.16606", \
                        "0.03701, 0.00000, -0.04764, -0.08899, -0.13860", \
                        "0.07256, 0.03124, -0.01717, -0.06027, -0.10024");
                }
                fall_constraint ("constraint_template") {
                    values ("0.06019, 0.00987, -0.04192, -0.11741, -0.21944", \
                        "0.10421, 0.05341, 0.00161, -0.07514, -0.17831", \
                        "0.15709, 0.10810, 0.05590, -0.02077, -0.12717", \
                        "0.21596, 0.16756, 0.11752, 0.04171, -0.06337", \
                        "0.27768, 0.23917, 0.18197, 0.10767, 0.00165");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.25;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    values ("0.49091, 0.50049, 0.51102, 0.52345, 0.54704, 0.59402, 0.68110, 0.86548, 1.29922, 2.37327", \
                        "0.49870, 0.50829, 0.51881, 0.53125, 0.55483, 0.60181, 0.68890, 0.87329, 1.30697, 2.38108", \
                        "0.51390, 0.52348, 0.53400, 0.54644, 0.57002, 0.61700, 0.70409, 0.88844, 1.32229, 2.39599", \
                        "0.53403, 0.54362, 0.55415, 0.56658, 0.59017, 0.63714, 0.72424, 0.90861, 1.34231, 2.41669", \
                        "0.59068, 0.60027, 0.61079, 0.62324, 0.64682, 0.69380, 0.78089, 0.96527, 1.39897, 2.47290", \
                        "0.65659, 0.66619, 0.67673, 0.68919, 0.71279, 0.75979, 0.84689, 1.03131, 1.46501, 2.53864", \
                        "0.72699, 0.73662, 0.74718, 0.75966, 0.78330, 0.83032, 0.91744, 1.10188, 1.53491, 2.60871", \
                        "0.79066, 0.80030, 0.81089, 0.82339, 0.84705, 0.89409, 0.98120, 1.16554, 1.59874, 2.67126", \
                        "0.83951, 0.84918, 0.85978, 0.87230, 0.89598, 0.94302, 1.03008, 1.21440, 1.64765, 2.72002", \
                        "0.86812, 0.87780, 0.88842, 0.90095, 0.92466, 0.97169, 1.05869, 1.24291, 1.67629, 2.74893");
                }
                rise_transition ("delay_template") {
                    values ("0.05410, 0.06295, 0.07295, 0.08511, 0.10925, 0.16321, 0.27712, 0.53626, 1.15756, 2.70144", \
                        "0.05409, 0.06295, 0.07292, 0.08512, 0.10925, 0.16321, 0.27712, 0.53620, 1.15712, 2.70150", \
                        "0.05410, 0.06295, 0.07294, 0.08512, 0.10929, 0.16321, 0.27716, 0.53643, 1.15794, 2.70114", \
                        "0.05411, 0.06295, 0.07291, 0.08512, 0.10930, 0.16321, 0.27712, 0.53637, 1.15704, 2.70124", \
                        "0.05416, 0.06301, 0.07297, 0.08518, 0.10935, 0.16326, 0.27716, 0.53634, 1.15805, 2.70105", \
                        "0.05437, 0.06321, 0.07322, 0.08539, 0.10954, 0.16330, 0.27738, 0.53619, 1.15784, 2.70181", \
                        "0.05467, 0.06350, 0.07350, 0.08565, 0.10981, 0.16357, 0.27751, 0.53608, 1.15664, 2.69841", \
                        "0.05494, 0.06379, 0.07381, 0.08599, 0.11010, 0.16379, 0.27754, 0.53639, 1.15732, 2.69852", \
                        "0.05523, 0.06408, 0.07407, 0.08628, 0.11037, 0.16395, 0.27726, 0.53638, 1.15717, 2.69974", \
                        "0.05557, 0.06444, 0.07448, 0.08664, 0.11069, 0.16417, 0.27754, 0.53641, 1.15771, 2.69894");
                }
                cell_fall ("delay_template") {
                    values ("0.55818, 0.56847, 0.57988, 0.59337, 0.61863, 0.66894, 0.76278, 0.96078, 1.42523, 2.57493", \
                        "0.56595, 0.57623, 0.58765, 0.60113, 0.62639, 0.67671, 0.77055, 0.96856, 1.43304, 2.58266", \
                        "0.58130, 0.59158, 0.60299, 0.61648, 0.64174, 0.69205, 0.78590, 0.98388, 1.44841, 2.59799", \
                        "0.60187, 0.61215, 0.62356, 0.63705, 0.66231, 0.71262, 0.80646, 1.00447, 1.46890, 2.61860", \
                        "0.66031, 0.67060, 0.68200, 0.69549, 0.72075, 0.77106, 0.86492, 1.06290, 1.52735, 2.67713", \
                        "0.72965, 0.73994, 0.75135, 0.76484, 0.79011, 0.84044, 0.93427, 1.13226, 1.59671, 2.74646", \
                        "0.80431, 0.81461, 0.82601, 0.83951, 0.86476, 0.91509, 1.00893, 1.20689, 1.67128, 2.82101", \
                        "0.87241, 0.88270, 0.89412, 0.90762, 0.93288, 0.98321, 1.07706, 1.27504, 1.73943, 2.88876", \
                        "0.92322, 0.93351, 0.94494, 0.95844, 0.98371, 1.03404, 1.12791, 1.32593, 1.79046, 2.93978", \
                        "0.95132, 0.96161, 0.97304, 0.98655, 1.01182, 1.06217, 1.15604, 1.35409, 1.81866, 2.96803");
                }
                fall_transition ("delay_template") {
                    values ("0.05244, 0.06141, 0.07128, 0.08320, 0.10687, 0.15953, 0.27129, 0.52515, 1.13359, 2.64235", \
                        "0.05243, 0.06141, 0.07129, 0.08318, 0.10686, 0.15946, 0.27133, 0.52510, 1.13260, 2.64324", \
                        "0.05244, 0.06142, 0.07127, 0.08318, 0.10687, 0.15953, 0.27129, 0.52521, 1.13359, 2.64397", \
                        "0.05244, 0.06142, 0.07127, 0.08319, 0.10688, 0.15953, 0.27138, 0.52508, 1.13368, 2.64321", \
                        "0.05243, 0.06141, 0.07126, 0.08316, 0.10684, 0.15945, 0.27126, 0.52507, 1.13339, 2.64423", \
                        "0.05239, 0.06138, 0.07127, 0.08318, 0.10686, 0.15948, 0.27117, 0.52508, 1.13369, 2.64487", \
                        "0.05235, 0.06134, 0.07119, 0.08309, 0.10679, 0.15937, 0.27137, 0.52462, 1.13347, 2.64343", \
                        "0.05233, 0.06131, 0.07116, 0.08306, 0.10679, 0.15942, 0.27138, 0.52522, 1.13234, 2.64278", \
                        "0.05231, 0.06129, 0.07118, 0.08304, 0.10681, 0.15938, 0.27129, 0.52518, 1.13327, 2.64267", \
                        "0.05233, 0.06131, 0.07121, 0.08309, 0.10684, 0.15951, 0.27135, 0.52543, 1.13374, 2.64380");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_template") {
                    values ("0.129354, 0.129172, 0.129058, 0.129013, 0.129072, 0.129408, 0.129988, 0.130554, 0.126255, 0.124914", \
                        "0.129366, 0.129178, 0.129069, 0.129021, 0.129080, 0.129424, 0.129995, 0.130567, 0.128562, 0.128132", \
                        "0.129289, 0.129100, 0.128989, 0.128941, 0.129003, 0.129349, 0.129922, 0.128823, 0.129258, 0.129460", \
                        "0.129179, 0.128991, 0.128881, 0.128830, 0.128899, 0.129241, 0.129815, 0.129254, 0.129624, 0.130147", \
                        "0.129449, 0.129255, 0.129135, 0.129086, 0.129147, 0.129486, 0.130057, 0.130030, 0.130517, 0.130655", \
                        "0.130497, 0.130623, 0.130498, 0.130440, 0.130483, 0.130484, 0.131044, 0.131944, 0.132055, 0.132277", \
                        "0.132917, 0.132888, 0.132573, 0.132679, 0.132697, 0.132992, 0.133543, 0.133928, 0.134362, 0.134789", \
                        "0.137783, 0.137539, 0.137393, 0.137204, 0.137204, 0.137579, 0.137987, 0.138564, 0.139002, 0.139255", \
                        "0.144147, 0.143909, 0.143748, 0.143655, 0.143636, 0.143854, 0.144338, 0.144915, 0.145375, 0.145645", \
                        "0.151281, 0.151026, 0.150850, 0.150744, 0.150691, 0.150876, 0.151292, 0.151839, 0.152314, 0.152618");
                }
                fall_power ("energy_template") {
                    values ("0.125211, 0.125134, 0.125118, 0.125178, 0.125385, 0.125894, 0.126643, 0.127406, 0.122786, 0.123457", \
                        "0.125213, 0.125127, 0.125116, 0.125170, 0.125380, 0.125891, 0.126641, 0.127406, 0.127959, 0.125743", \
                        "0.125275, 0.125191, 0.125179, 0.125231, 0.125446, 0.125958, 0.126708, 0.127467, 0.126339, 0.126797", \
                        "0.125476, 0.125393, 0.125377, 0.125433, 0.125645, 0.126160, 0.126908, 0.126560, 0.127172, 0.128533", \
                        "0.126422, 0.126339, 0.126321, 0.126380, 0.126601, 0.127112, 0.127865, 0.128620, 0.128648, 0.128879", \
                        "0.128191, 0.128117, 0.128102, 0.128163, 0.128387, 0.128579, 0.129342, 0.130411, 0.130646, 0.130969", \
                        "0.129767, 0.129522, 0.129684, 0.129756, 0.129980, 0.130325, 0.131071, 0.131997, 0.132378, 0.132875", \
                        "0.132119, 0.132160, 0.132037, 0.132103, 0.132335, 0.132870, 0.133616, 0.134373, 0.135032, 0.135247", \
                        "0.134593, 0.134527, 0.134597, 0.134595, 0.134826, 0.135347, 0.136091, 0.136836, 0.137399, 0.137708", \
                        "0.136833, 0.136759, 0.136757, 0.136819, 0.137060, 0.137572, 0.138265, 0.139000, 0.139564, 0.139947");
                }
            }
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
