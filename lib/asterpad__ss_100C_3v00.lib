/* asterpad__ss_100C_3v00: asterpad row cells at ss, 100 C, 3.00 V.             */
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
                    values ("0.05348, 0.06227, 0.07245, 0.08514, 0.11097, 0.16766, 0.28125, 0.52776, 1.10889, 2.54922", \
                        "0.06476, 0.07325, 0.08330, 0.09595, 0.12180, 0.17879, 0.29287, 0.53955, 1.12080, 2.56030", \
                        "0.08190, 0.09289, 0.10437, 0.11665, 0.14217, 0.19903, 0.31327, 0.56023, 1.14177, 2.58163", \
                        "0.09564, 0.10919, 0.12358, 0.13998, 0.16893, 0.22521, 0.33904, 0.58605, 1.16770, 2.60804", \
                        "0.12703, 0.14527, 0.16483, 0.18754, 0.22913, 0.30526, 0.42408, 0.66988, 1.25062, 2.69069", \
                        "0.16822, 0.19257, 0.21861, 0.24848, 0.30317, 0.40505, 0.56814, 0.83199, 1.41104, 2.84914", \
                        "0.21817, 0.24979, 0.28381, 0.32256, 0.39333, 0.52378, 0.73318, 1.08205, 1.68656, 3.12015", \
                        "0.27385, 0.31318, 0.35573, 0.40425, 0.49243, 0.65482, 0.91329, 1.34547, 2.09152, 3.52861", \
                        "0.33327, 0.38051, 0.43140, 0.48969, 0.59584, 0.79195, 1.10134, 1.61532, 2.51596, 4.07988", \
                        "0.39083, 0.44462, 0.50283, 0.57018, 0.69211, 0.91798, 1.27611, 1.86637, 2.89746, 4.70032");
                }
                rise_transition ("delay_template") {
                    values ("0.04181, 0.05326, 0.06694, 0.08429, 0.12056, 0.20160, 0.36533, 0.72287, 1.56535, 3.65651", \
                        "0.04379, 0.05380, 0.06696, 0.08436, 0.12045, 0.20149, 0.36560, 0.72293, 1.56550, 3.65468", \
                        "0.06000, 0.06738, 0.07732, 0.09123, 0.12290, 0.20162, 0.36585, 0.72306, 1.56549, 3.65408", \
                        "0.07585, 0.08683, 0.09746, 0.10909, 0.13629, 0.20624, 0.36575, 0.72265, 1.56492, 3.65540", \
                        "0.11067, 0.12510, 0.14090, 0.15930, 0.19306, 0.25407, 0.38686, 0.72328, 1.56664, 3.65618", \
                        "0.16816, 0.18630, 0.20583, 0.22869, 0.27146, 0.35349, 0.48446, 0.77099, 1.56559, 3.65737", \
                        "0.25123, 0.27581, 0.30104, 0.33025, 0.38282, 0.48244, 0.64996, 0.93424, 1.63095, 3.65850", \
                        "0.35949, 0.39054, 0.42301, 0.46038, 0.52703, 0.64734, 0.84450, 1.19121, 1.84259, 3.68774", \
                        "0.49005, 0.52811, 0.56801, 0.61439, 0.69608, 0.84278, 1.07315, 1.47254, 2.19813, 3.87511", \
                        "0.62881, 0.67256, 0.71999, 0.77292, 0.86968, 1.04297, 1.30855, 1.75364, 2.57753, 4.19965");
                }
                cell_fall ("delay_template") {
                    values ("0.06014, 0.06997, 0.08133, 0.09547, 0.12411, 0.18688, 0.31240, 0.58440, 1.22584, 2.81519", \
                        "0.06853, 0.07817, 0.08947, 0.10366, 0.13254, 0.19581, 0.32183, 0.59423, 1.23598, 2.82546", \
                        "0.08300, 0.09460, 0.10669, 0.12055, 0.14914, 0.21243, 0.33878, 0.61157, 1.25344, 2.84307", \
                        "0.09374, 0.10792, 0.12317, 0.14062, 0.17172, 0.23440, 0.36059, 0.63345, 1.27562, 2.86522", \
                        "0.11524, 0.13409, 0.15447, 0.17824, 0.22215, 0.30354, 0.43342, 0.70501, 1.34665, 2.93586", \
                        "0.13818, 0.16310, 0.18981, 0.22068, 0.27731, 0.38436, 0.55837, 0.84590, 1.48384, 3.07127", \
                        "0.15787, 0.18991, 0.22423, 0.26388, 0.33659, 0.47127, 0.69095, 1.06374, 1.72428, 3.30500", \
                        "0.16946, 0.20907, 0.25162, 0.30092, 0.39054, 0.55700, 0.82400, 1.27926, 2.08068, 3.65843", \
                        "0.17057, 0.21801, 0.26868, 0.32754, 0.43511, 0.63342, 0.95156, 1.48543, 2.44199, 4.14196", \
                        "0.16124, 0.21543, 0.27401, 0.34157, 0.46484, 0.69220, 1.05769, 1.66574, 2.75042, 4.69119");
                }
                fall_transition ("delay_template") {
                    values ("0.04139, 0.05319, 0.06721, 0.08516, 0.12233, 0.20572, 0.37450, 0.74170, 1.60934, 3.75915", \
                        "0.04223, 0.05316, 0.06721, 0.08515, 0.12232, 0.20563, 0.37453, 0.74195, 1.60921, 3.75987", \
                        "0.05620, 0.06450, 0.07536, 0.09024, 0.12378, 0.20571, 0.37453, 0.74196, 1.60978, 3.75955", \
                        "0.07208, 0.08300, 0.09443, 0.10683, 0.13589, 0.20901, 0.37456, 0.74161, 1.60923, 3.75968", \
                        "0.10898, 0.12360, 0.13958, 0.15825, 0.19236, 0.25530, 0.39370, 0.74209, 1.60847, 3.76117", \
                        "0.16781, 0.18652, 0.20664, 0.22990, 0.27353, 0.35756, 0.49230, 0.78725, 1.61017, 3.75901", \
                        "0.25238, 0.27741, 0.30375, 0.33375, 0.38787, 0.48994, 0.66188, 0.95313, 1.67124, 3.76055", \
                        "0.36068, 0.39308, 0.42719, 0.46566, 0.53405, 0.65860, 0.86143, 1.21719, 1.88486, 3.78800", \
                        "0.49089, 0.53105, 0.57313, 0.62085, 0.70574, 0.85735, 1.09472, 1.50626, 2.25231, 3.97618", \
                        "0.62884, 0.67519, 0.72459, 0.78068, 0.88085, 1.05997, 1.33464, 1.79321, 2.64059, 4.30353");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.030406, 0.030826, 0.031185, 0.031505, 0.031904, 0.032303, 0.032580, 0.032753, 0.036526, 0.036779", \
                        "0.029852, 0.030161, 0.030473, 0.030791, 0.031258, 0.031817, 0.032271, 0.032581, 0.032766, 0.032857", \
                        "0.030119, 0.030224, 0.030365, 0.030547, 0.030884, 0.031413, 0.031950, 0.032381, 0.033547, 0.034110", \
                        "0.031162, 0.031078, 0.031031, 0.031031, 0.031126, 0.031411, 0.031841, 0.032270, 0.033258, 0.033488", \
                        "0.035870, 0.035420, 0.034998, 0.034585, 0.033993, 0.033736, 0.032873, 0.033097, 0.032772, 0.033141", \
                        "0.046702, 0.045844, 0.044744, 0.043816, 0.042558, 0.040156, 0.038072, 0.035829, 0.034624, 0.033797", \
                        "0.066011, 0.064757, 0.063437, 0.061826, 0.059291, 0.055368, 0.050401, 0.044979, 0.040103, 0.036506", \
                        "0.095568, 0.094048, 0.092253, 0.090283, 0.086856, 0.080727, 0.072709, 0.062837, 0.052340, 0.043752", \
                        "0.135879, 0.134006, 0.131961, 0.129576, 0.125224, 0.117378, 0.106068, 0.091148, 0.073725, 0.057260", \
                        "0.181816, 0.179723, 0.177421, 0.174714, 0.169699, 0.160416, 0.146387, 0.126670, 0.101992, 0.076583");
                }
                fall_power ("energy_template") {
                    values ("-0.007623, -0.007163, -0.006758, -0.006390, -0.005919, -0.005440, -0.005108, -0.004905, -0.004793, -0.004737", \
                        "-0.008537, -0.008140, -0.007744, -0.007342, -0.006755, -0.006053, -0.005490, -0.005112, -0.004892, -0.004780", \
                        "-0.008662, -0.008445, -0.008191, -0.007897, -0.007389, -0.006651, -0.005932, -0.005376, -0.005026, -0.004840", \
                        "-0.007913, -0.007890, -0.007822, -0.007700, -0.007415, -0.006862, -0.006185, -0.005571, -0.005135, -0.004892", \
                        "-0.003583, -0.003960, -0.004300, -0.004629, -0.005054, -0.005447, -0.005543, -0.005360, -0.005086, -0.004885", \
                        "0.006821, 0.005998, 0.005171, 0.004294, 0.002905, 0.000934, -0.001057, -0.002664, -0.003702, -0.004243", \
                        "0.026154, 0.024917, 0.023615, 0.022158, 0.019667, 0.015703, 0.010941, 0.005893, 0.001466, -0.001587", \
                        "0.055811, 0.054232, 0.052532, 0.050575, 0.047084, 0.041055, 0.033024, 0.023383, 0.013387, 0.005212", \
                        "0.096082, 0.094216, 0.092190, 0.089819, 0.085476, 0.077621, 0.066275, 0.051412, 0.034277, 0.018333", \
                        "0.142039, 0.139958, 0.137671, 0.134980, 0.129992, 0.120706, 0.106584, 0.086777, 0.062252, 0.037236");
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
                    values ("0.19021, 0.19768, 0.20593, 0.21569, 0.23400, 0.26953, 0.33227, 0.45859, 0.75056, 1.47121", \
                        "0.19840, 0.20586, 0.21410, 0.22385, 0.24213, 0.27762, 0.34036, 0.46669, 0.75865, 1.47917", \
                        "0.21493, 0.22238, 0.23061, 0.24032, 0.25853, 0.29393, 0.35661, 0.48294, 0.77489, 1.49569", \
                        "0.23743, 0.24482, 0.25297, 0.26261, 0.28069, 0.31591, 0.37848, 0.50491, 0.79704, 1.51828", \
                        "0.29728, 0.30505, 0.31358, 0.32368, 0.34260, 0.37899, 0.44211, 0.56825, 0.86043, 1.58203", \
                        "0.36544, 0.37395, 0.38325, 0.39420, 0.41477, 0.45425, 0.52079, 0.64900, 0.94111, 1.66181", \
                        "0.44194, 0.45136, 0.46162, 0.47365, 0.49610, 0.53917, 0.61051, 0.74145, 1.03347, 1.75380", \
                        "0.51731, 0.52774, 0.53912, 0.55248, 0.57719, 0.62436, 0.70278, 0.84093, 1.13527, 1.85506", \
                        "0.58475, 0.59618, 0.60870, 0.62334, 0.65055, 0.70202, 0.78763, 0.93642, 1.23921, 1.96274", \
                        "0.63712, 0.64938, 0.66286, 0.67867, 0.70803, 0.76369, 0.85550, 1.01518, 1.32887, 2.06412");
                }
                rise_transition ("delay_template") {
                    values ("0.05268, 0.05919, 0.06647, 0.07522, 0.09230, 0.12920, 0.20521, 0.37782, 0.79725, 1.84231", \
                        "0.05273, 0.05918, 0.06646, 0.07519, 0.09234, 0.12922, 0.20515, 0.37780, 0.79730, 1.84255", \
                        "0.05271, 0.05920, 0.06647, 0.07525, 0.09241, 0.12930, 0.20518, 0.37780, 0.79734, 1.84207", \
                        "0.05286, 0.05940, 0.06671, 0.07550, 0.09273, 0.12960, 0.20536, 0.37804, 0.79744, 1.84199", \
                        "0.06223, 0.06871, 0.07597, 0.08469, 0.10169, 0.13695, 0.20973, 0.37916, 0.79748, 1.84289", \
                        "0.07625, 0.08270, 0.09016, 0.09926, 0.11690, 0.15274, 0.22299, 0.38698, 0.79927, 1.84342", \
                        "0.09542, 0.10189, 0.10943, 0.11860, 0.13684, 0.17359, 0.24191, 0.39810, 0.80376, 1.84429", \
                        "0.11962, 0.12644, 0.13417, 0.14355, 0.16221, 0.20071, 0.27006, 0.42038, 0.81366, 1.84626", \
                        "0.14689, 0.15414, 0.16238, 0.17236, 0.19143, 0.23127, 0.30373, 0.45267, 0.83553, 1.85625", \
                        "0.17382, 0.18142, 0.19006, 0.20067, 0.22060, 0.26157, 0.33709, 0.48729, 0.86516, 1.87692");
                }
                cell_fall ("delay_template") {
                    values ("0.18861, 0.19644, 0.20514, 0.21547, 0.23501, 0.27355, 0.34257, 0.48231, 0.80491, 1.60039", \
                        "0.19935, 0.20716, 0.21583, 0.22614, 0.24564, 0.28413, 0.35315, 0.49293, 0.81556, 1.61105", \
                        "0.21959, 0.22737, 0.23599, 0.24626, 0.26566, 0.30402, 0.37300, 0.51287, 0.83563, 1.63149", \
                        "0.24595, 0.25365, 0.26220, 0.27236, 0.29159, 0.32974, 0.39863, 0.53855, 0.86152, 1.65752", \
                        "0.31779, 0.32568, 0.33445, 0.34487, 0.36464, 0.40336, 0.47226, 0.61201, 0.93489, 1.73124", \
                        "0.40710, 0.41561, 0.42496, 0.43601, 0.45686, 0.49765, 0.56904, 0.71072, 1.03378, 1.82947", \
                        "0.51639, 0.52579, 0.53604, 0.54805, 0.57054, 0.61403, 0.68828, 0.83099, 1.15473, 1.95053", \
                        "0.63801, 0.64840, 0.65976, 0.67311, 0.69776, 0.74517, 0.82473, 0.97213, 1.29661, 2.09306", \
                        "0.76518, 0.77659, 0.78908, 0.80371, 0.83082, 0.88242, 0.96876, 1.12377, 1.45537, 2.25326", \
                        "0.88373, 0.89606, 0.90948, 0.92532, 0.95464, 1.01030, 1.10284, 1.26641, 1.60706, 2.41571");
                }
                fall_transition ("delay_template") {
                    values ("0.04984, 0.05645, 0.06380, 0.07279, 0.09056, 0.12913, 0.20833, 0.38703, 0.81811, 1.89243", \
                        "0.04983, 0.05646, 0.06386, 0.07280, 0.09055, 0.12911, 0.20832, 0.38718, 0.81894, 1.89304", \
                        "0.04987, 0.05647, 0.06389, 0.07285, 0.09057, 0.12921, 0.20863, 0.38718, 0.81907, 1.89301", \
                        "0.05002, 0.05667, 0.06412, 0.07314, 0.09094, 0.12957, 0.20878, 0.38698, 0.81919, 1.89275", \
                        "0.05763, 0.06424, 0.07164, 0.08068, 0.09816, 0.13529, 0.21181, 0.38793, 0.81880, 1.89294", \
                        "0.07072, 0.07725, 0.08462, 0.09366, 0.11132, 0.14851, 0.22340, 0.39531, 0.82040, 1.89273", \
                        "0.08897, 0.09549, 0.10299, 0.11213, 0.12984, 0.16642, 0.23816, 0.40457, 0.82562, 1.89508", \
                        "0.11202, 0.11907, 0.12683, 0.13628, 0.15477, 0.19221, 0.26280, 0.42210, 0.83401, 1.89985", \
                        "0.13816, 0.14582, 0.15415, 0.16421, 0.18339, 0.22253, 0.29403, 0.45040, 0.85372, 1.90954", \
                        "0.16433, 0.17215, 0.18104, 0.19170, 0.21201, 0.25258, 0.32638, 0.48166, 0.88145, 1.92665");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.050008, 0.049935, 0.049954, 0.050079, 0.050471, 0.051395, 0.052637, 0.053789, 0.054570, 0.054994", \
                        "0.049054, 0.048971, 0.048989, 0.049104, 0.049479, 0.050376, 0.051618, 0.052788, 0.053588, 0.054015", \
                        "0.048346, 0.048255, 0.048257, 0.048345, 0.048661, 0.049465, 0.050659, 0.051889, 0.052770, 0.053257", \
                        "0.048561, 0.048421, 0.048362, 0.048382, 0.048573, 0.049198, 0.050274, 0.051534, 0.052541, 0.053124", \
                        "0.053858, 0.053393, 0.053027, 0.052725, 0.052412, 0.052313, 0.052731, 0.053662, 0.054712, 0.055452", \
                        "0.066580, 0.065684, 0.064903, 0.064193, 0.063275, 0.062317, 0.061803, 0.061977, 0.062714, 0.063489", \
                        "0.090437, 0.089086, 0.087804, 0.086557, 0.084833, 0.082795, 0.081076, 0.080062, 0.079958, 0.080467", \
                        "0.127206, 0.125474, 0.123708, 0.121858, 0.119103, 0.115692, 0.112526, 0.109981, 0.108581, 0.108331", \
                        "0.176645, 0.174643, 0.172511, 0.170145, 0.166334, 0.161265, 0.156403, 0.152074, 0.148986, 0.147601", \
                        "0.232388, 0.230209, 0.227839, 0.225128, 0.220497, 0.213777, 0.207148, 0.201004, 0.196092, 0.193333");
                }
                fall_power ("energy_template") {
                    values ("0.082288, 0.082410, 0.082640, 0.082980, 0.083721, 0.085131, 0.086848, 0.088394, 0.089436, 0.089994", \
                        "0.081597, 0.081709, 0.081924, 0.082246, 0.082956, 0.084335, 0.086055, 0.087624, 0.088696, 0.089263", \
                        "0.081129, 0.081216, 0.081393, 0.081672, 0.082298, 0.083563, 0.085253, 0.086904, 0.088079, 0.089800", \
                        "0.081380, 0.081414, 0.081526, 0.081727, 0.082212, 0.083297, 0.084896, 0.086632, 0.088740, 0.088744", \
                        "0.086277, 0.086002, 0.085813, 0.085702, 0.085685, 0.086050, 0.087045, 0.089000, 0.090133, 0.091553", \
                        "0.098305, 0.097613, 0.097255, 0.096765, 0.096170, 0.095456, 0.095520, 0.096360, 0.097954, 0.099152", \
                        "0.121253, 0.120197, 0.119009, 0.118005, 0.116782, 0.115245, 0.114092, 0.113666, 0.114423, 0.115512", \
                        "0.157112, 0.155526, 0.154021, 0.152406, 0.150090, 0.147281, 0.144693, 0.142832, 0.142245, 0.142723", \
                        "0.205798, 0.203923, 0.201957, 0.199800, 0.196431, 0.192073, 0.187869, 0.184196, 0.181917, 0.181361", \
                        "0.260910, 0.258844, 0.256615, 0.254095, 0.249870, 0.243927, 0.238084, 0.232605, 0.228485, 0.226581");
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
    cell ("asterpad__dff_1") {
        area : 44.9328;
        cell_leakage_power : 0.596262;
        leakage_power () {
            value : 0.535818;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.772379;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.541032;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.535818;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.535818;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.790355;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.523055;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.535818;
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
            capacitance : 0.004194;
            clock : true;
            direction : "input";
            fall_capacitance : 0.004194;
            max_transition : 1.65;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004194;
            internal_power () {
                rise_power ("pin_energy_template") {
                    values ("0.103883, 0.103089, 0.102375, 0.102104, 0.104087, 0.111953, 0.129686, 0.158660, 0.199541, 0.247210");
                }
                fall_power ("pin_energy_template") {
                    values ("0.139136, 0.138480, 0.137912, 0.137764, 0.139858, 0.147852, 0.164984, 0.193516, 0.234065, 0.281354");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_template") {
                    values ("0.41388, 0.43737, 0.53468, 0.65896, 0.81562");
                }
                fall_constraint ("pulse_template") {
                    values ("0.38563, 0.42617, 0.53982, 0.69256, 0.88218");
                }
            }
        }
        pin ("D") {
            capacitance : 0.004057;
            direction : "input";
            fall_capacitance : 0.004055;
            max_transition : 1.65;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004057;
            internal_power () {
                rise_power ("pin_energy_template") {
                    values ("0.067955, 0.067446, 0.067274, 0.067560, 0.070547, 0.079029, 0.097188, 0.126985, 0.168592, 0.216808");
                }
                fall_power ("pin_energy_template") {
                    values ("0.112288, 0.111998, 0.112117, 0.112710, 0.116448, 0.126166, 0.144811, 0.175298, 0.217613, 0.266480");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    values ("0.18169, 0.22983, 0.29325, 0.37627, 0.47355", \
                        "0.14117, 0.18883, 0.25097, 0.33117, 0.43774", \
                        "0.09545, 0.14317, 0.20420, 0.28276, 0.37211", \
                        "0.04415, 0.09132, 0.15001, 0.22737, 0.32433", \
                        "-0.00193, 0.04057, 0.09308, 0.16824, 0.25998");
                }
                fall_constraint ("constraint_template") {
                    values ("0.02653, 0.08183, 0.15137, 0.25126, 0.37940", \
                        "-0.01532, 0.03507, 0.10336, 0.20247, 0.33041", \
                        "-0.08627, -0.03303, 0.03483, 0.13628, 0.27303", \
                        "-0.17537, -0.12939, -0.06264, 0.03222, 0.16863", \
                        "-0.28708, -0.23543, -0.16305, -0.07781, 0.05299");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    values ("-0.09155, -0.13963, -0.19742, -0.26778, -0.34835", \
                        "-0.05072, -0.10040, -0.15809, -0.22375, -0.30211", \
                        "-0.00090, -0.05404, -0.11173, -0.17900, -0.24854", \
                        "0.04213, 0.00000, -0.05275, -0.12889, -0.20787", \
                        "0.10304, 0.05117, 0.00000, -0.06458, -0.14970");
                }
                fall_constraint ("constraint_template") {
                    values ("0.08486, 0.03258, -0.02245, -0.09946, -0.19858", \
                        "0.13128, 0.07866, 0.02142, -0.05073, -0.15422", \
                        "0.19925, 0.14664, 0.08948, 0.01264, -0.07819", \
                        "0.28686, 0.23523, 0.17991, 0.10603, 0.00125", \
                        "0.38447, 0.33529, 0.28647, 0.20647, 0.10399");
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
                    values ("0.68812, 0.70176, 0.71664, 0.73412, 0.76702, 0.83177, 0.94994, 1.19774, 1.77949, 3.21960", \
                        "0.69667, 0.71031, 0.72520, 0.74268, 0.77557, 0.84032, 0.95849, 1.20639, 1.78808, 3.22882", \
                        "0.71301, 0.72666, 0.74154, 0.75901, 0.79191, 0.85665, 0.97483, 1.22265, 1.80426, 3.24408", \
                        "0.73475, 0.74837, 0.76326, 0.78073, 0.81362, 0.87838, 0.99655, 1.24437, 1.82624, 3.26609", \
                        "0.80433, 0.81797, 0.83286, 0.85033, 0.88323, 0.94797, 1.06615, 1.31405, 1.89563, 3.33669", \
                        "0.90253, 0.91619, 0.93108, 0.94859, 0.98152, 1.04630, 1.16448, 1.41225, 1.99452, 3.43469", \
                        "1.01146, 1.02515, 1.04009, 1.05763, 1.09059, 1.15542, 1.27362, 1.52143, 2.10318, 3.54561", \
                        "1.12527, 1.13899, 1.15396, 1.17153, 1.20456, 1.26945, 1.38769, 1.63559, 2.21746, 3.65838", \
                        "1.23454, 1.24829, 1.26329, 1.28090, 1.31397, 1.37889, 1.49712, 1.74499, 2.32687, 3.76557", \
                        "1.32611, 1.33990, 1.35493, 1.37255, 1.40565, 1.47059, 1.58876, 1.83648, 2.41788, 3.85770");
                }
                rise_transition ("delay_template") {
                    values ("0.07748, 0.08968, 0.10340, 0.12004, 0.15294, 0.22586, 0.37945, 0.72905, 1.57013, 3.65843", \
                        "0.07752, 0.08968, 0.10337, 0.12004, 0.15295, 0.22589, 0.37945, 0.72937, 1.57048, 3.66150", \
                        "0.07753, 0.08968, 0.10337, 0.12003, 0.15299, 0.22585, 0.37945, 0.72938, 1.57019, 3.65979", \
                        "0.07748, 0.08968, 0.10334, 0.12001, 0.15301, 0.22587, 0.37940, 0.72937, 1.56992, 3.65966", \
                        "0.07752, 0.08971, 0.10340, 0.12004, 0.15303, 0.22589, 0.37937, 0.72937, 1.57043, 3.65949", \
                        "0.07780, 0.08998, 0.10365, 0.12034, 0.15331, 0.22611, 0.37937, 0.72895, 1.57101, 3.66157", \
                        "0.07811, 0.09032, 0.10401, 0.12069, 0.15366, 0.22631, 0.37948, 0.72918, 1.57070, 3.66187", \
                        "0.07849, 0.09072, 0.10440, 0.12108, 0.15399, 0.22660, 0.37956, 0.72914, 1.57016, 3.66077", \
                        "0.07886, 0.09111, 0.10480, 0.12148, 0.15438, 0.22693, 0.37992, 0.72932, 1.57035, 3.66012", \
                        "0.07922, 0.09145, 0.10519, 0.12185, 0.15468, 0.22699, 0.37982, 0.72897, 1.57025, 3.65976");
                }
                cell_fall ("delay_template") {
                    values ("0.79240, 0.80679, 0.82268, 0.84148, 0.87671, 0.94666, 1.07671, 1.35078, 1.99327, 3.58332", \
                        "0.80088, 0.81527, 0.83115, 0.84997, 0.88519, 0.95514, 1.08520, 1.35923, 2.00174, 3.59183", \
                        "0.81725, 0.83164, 0.84753, 0.86633, 0.90157, 0.97151, 1.10156, 1.37561, 2.01808, 3.60803", \
                        "0.83923, 0.85360, 0.86949, 0.88830, 0.92352, 0.99348, 1.12353, 1.39758, 2.04005, 3.63018", \
                        "0.91048, 0.92486, 0.94074, 0.95955, 0.99478, 1.06473, 1.19480, 1.46884, 2.11139, 3.70154", \
                        "1.01359, 1.02797, 1.04386, 1.06268, 1.09791, 1.16785, 1.29790, 1.57194, 2.21442, 3.80472", \
                        "1.12856, 1.14294, 1.15883, 1.17764, 1.21288, 1.28283, 1.41287, 1.68692, 2.32945, 3.91981", \
                        "1.24941, 1.26378, 1.27968, 1.29850, 1.33373, 1.40369, 1.53374, 1.80775, 2.45008, 4.04026", \
                        "1.36522, 1.37959, 1.39549, 1.41432, 1.44956, 1.51953, 1.64958, 1.92361, 2.56620, 4.15565", \
                        "1.46048, 1.47486, 1.49077, 1.50958, 1.54484, 1.61482, 1.74492, 2.01897, 2.66159, 4.25110");
                }
                fall_transition ("delay_template") {
                    values ("0.07546, 0.08822, 0.10233, 0.11930, 0.15303, 0.22820, 0.38713, 0.74836, 1.61434, 3.76439", \
                        "0.07544, 0.08822, 0.10233, 0.11929, 0.15301, 0.22820, 0.38752, 0.74874, 1.61467, 3.76379", \
                        "0.07546, 0.08822, 0.10232, 0.11929, 0.15300, 0.22820, 0.38727, 0.74862, 1.61488, 3.76522", \
                        "0.07546, 0.08822, 0.10233, 0.11929, 0.15305, 0.22820, 0.38728, 0.74870, 1.61505, 3.76423", \
                        "0.07545, 0.08821, 0.10232, 0.11928, 0.15305, 0.22819, 0.38753, 0.74873, 1.61453, 3.76235", \
                        "0.07539, 0.08817, 0.10228, 0.11924, 0.15293, 0.22816, 0.38756, 0.74875, 1.61499, 3.76351", \
                        "0.07536, 0.08812, 0.10222, 0.11919, 0.15298, 0.22811, 0.38755, 0.74869, 1.61397, 3.76528", \
                        "0.07528, 0.08806, 0.10217, 0.11913, 0.15288, 0.22812, 0.38744, 0.74807, 1.61483, 3.76605", \
                        "0.07527, 0.08803, 0.10214, 0.11912, 0.15282, 0.22811, 0.38755, 0.74873, 1.61423, 3.76152", \
                        "0.07526, 0.08801, 0.10213, 0.11912, 0.15284, 0.22808, 0.38762, 0.74882, 1.61495, 3.76483");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_template") {
                    values ("0.105130, 0.105474, 0.105658, 0.105782, 0.105956, 0.106325, 0.106826, 0.103695, 0.103681, 0.103846", \
                        "0.105221, 0.105519, 0.105682, 0.105794, 0.105965, 0.106332, 0.106836, 0.107285, 0.105540, 0.105712", \
                        "0.105312, 0.105540, 0.105664, 0.105762, 0.105927, 0.106297, 0.106800, 0.107249, 0.107540, 0.107707", \
                        "0.105327, 0.105486, 0.105583, 0.105660, 0.105821, 0.106194, 0.106701, 0.107146, 0.107441, 0.106753", \
                        "0.105412, 0.105432, 0.105456, 0.105502, 0.105654, 0.106022, 0.106039, 0.106978, 0.106852, 0.107015", \
                        "0.105724, 0.105639, 0.105612, 0.105641, 0.105774, 0.106391, 0.106644, 0.107104, 0.107396, 0.107577", \
                        "0.106595, 0.106337, 0.106295, 0.106304, 0.106432, 0.106783, 0.107282, 0.107737, 0.108048, 0.108202", \
                        "0.108444, 0.108242, 0.108189, 0.108289, 0.108304, 0.108635, 0.109114, 0.109583, 0.109898, 0.110070", \
                        "0.111369, 0.111260, 0.111258, 0.111253, 0.111286, 0.111590, 0.112060, 0.112521, 0.112855, 0.113032", \
                        "0.114894, 0.114771, 0.114702, 0.114688, 0.114770, 0.115051, 0.115510, 0.115970, 0.116312, 0.116499");
                }
                fall_power ("energy_template") {
                    values ("0.101453, 0.101924, 0.102156, 0.102317, 0.102586, 0.103103, 0.103797, 0.104484, 0.101013, 0.101191", \
                        "0.101541, 0.101939, 0.102140, 0.102298, 0.102564, 0.103083, 0.103776, 0.104460, 0.104952, 0.105228", \
                        "0.101674, 0.101979, 0.102144, 0.102288, 0.102552, 0.103070, 0.103766, 0.104448, 0.104943, 0.105215", \
                        "0.101848, 0.102061, 0.102197, 0.102328, 0.102591, 0.103108, 0.103804, 0.103576, 0.104172, 0.105253", \
                        "0.102484, 0.102560, 0.102633, 0.102747, 0.103006, 0.103526, 0.104220, 0.104421, 0.105393, 0.105200", \
                        "0.103861, 0.103865, 0.103915, 0.104021, 0.104287, 0.104548, 0.105239, 0.106183, 0.106418, 0.106701", \
                        "0.104807, 0.104659, 0.104708, 0.104816, 0.105081, 0.105609, 0.106305, 0.107133, 0.107481, 0.107748", \
                        "0.106155, 0.106155, 0.106210, 0.106317, 0.106585, 0.107120, 0.107813, 0.108487, 0.109070, 0.109250", \
                        "0.107798, 0.107799, 0.107855, 0.107969, 0.108244, 0.108838, 0.109471, 0.110142, 0.110624, 0.110902", \
                        "0.109219, 0.109214, 0.109279, 0.109386, 0.109666, 0.110204, 0.110896, 0.111562, 0.112053, 0.112322");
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
