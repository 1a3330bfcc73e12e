/* Excerpt of build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib with the cell sky130_fd_sc_hd__lpflow_isobufsrc_4, written by `zigringvth liberty-report` from the run `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 7ddbe41, ngspice-45, 2 workers, 2026-12-21 11:19 UTC */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80: lpflow cells at the fresh state on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 7ddbe41, ngspice-45, 2 workers, 2026-12-21 11:19 UTC */
library ("sky130_fd_sc_hd_lpflow__tt_025C_1v80") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    voltage_map ("VSS", 0);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("zr_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("zr_delay_9x12") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("zr_delay_9x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("zr_constraint_3") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    lu_table_template ("zr_constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
        area : 13.7632;
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        is_isolation_cell : true;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0020564;
            rise_capacitance : 0.0020564;
            fall_capacitance : 0.0020564;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : false;
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0080991;
            rise_capacitance : 0.0080991;
            fall_capacitance : 0.0080991;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : false;
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : output;
            function : "A*!SLEEP";
            power_down_function : "!VPWR+VGND";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.254527;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("zr_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
                    values ("0.0669340, 0.0710885, 0.0822016, 0.1119275, 0.1925594, 0.4146576, 1.0373472", \
                            "0.0717560, 0.0759111, 0.0870209, 0.1167151, 0.1973114, 0.4194588, 1.0421750", \
                            "0.0830428, 0.0871830, 0.0982376, 0.1277418, 0.2081110, 0.4303964, 1.0533343", \
                            "0.1072578, 0.1113445, 0.1222144, 0.1513614, 0.2314135, 0.4538653, 1.0772782", \
                            "0.1426398, 0.1469834, 0.1581386, 0.1871583, 0.2667723, 0.4889370, 1.1126875", \
                            "0.1833543, 0.1886792, 0.2012920, 0.2309252, 0.3097242, 0.5314104, 1.1549816", \
                            "0.2097309, 0.2168977, 0.2335065, 0.2678361, 0.3464905, 0.5665274, 1.1895938");
                }
                cell_fall ("zr_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
                    values ("0.0944777, 0.0971439, 0.1033801, 0.1161587, 0.1408125, 0.1933167, 0.3268484", \
                            "0.0998757, 0.1025426, 0.1087792, 0.1215647, 0.1462390, 0.1987527, 0.3322881", \
                            "0.1131591, 0.1158146, 0.1220317, 0.1347958, 0.1594665, 0.2119903, 0.3455319", \
                            "0.1450478, 0.1476934, 0.1538867, 0.1666106, 0.1912886, 0.2438570, 0.3774270", \
                            "0.2165976, 0.2194485, 0.2260452, 0.2393446, 0.2644941, 0.3173614, 0.4510145", \
                            "0.3390650, 0.3427306, 0.3512477, 0.3683494, 0.3986611, 0.4554190, 0.5901939", \
                            "0.5384283, 0.5431657, 0.5542878, 0.5769236, 0.6169049, 0.6839079, 0.8223452");
                }
                rise_transition ("zr_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
                    values ("0.0263007, 0.0310511, 0.0444449, 0.0824791, 0.1898864, 0.4923271, 1.3461011", \
                            "0.0263376, 0.0310516, 0.0444518, 0.0824792, 0.1898869, 0.4923275, 1.3461009", \
                            "0.0263383, 0.0310676, 0.0444601, 0.0824836, 0.1898871, 0.4923276, 1.3461010", \
                            "0.0270198, 0.0316563, 0.0447693, 0.0825420, 0.1898898, 0.4923279, 1.3461010", \
                            "0.0304835, 0.0347996, 0.0471568, 0.0837073, 0.1902140, 0.4923282, 1.3461011", \
                            "0.0387223, 0.0429355, 0.0540467, 0.0872294, 0.1913056, 0.4929154, 1.3461044", \
                            "0.0536614, 0.0584999, 0.0702955, 0.0995268, 0.1949859, 0.4940905, 1.3468520");
                }
                fall_transition ("zr_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
                    values ("0.0192042, 0.0206407, 0.0240700, 0.0320664, 0.0524401, 0.1091728, 0.2781813", \
                            "0.0192277, 0.0206424, 0.0240708, 0.0320839, 0.0524519, 0.1091777, 0.2781808", \
                            "0.0192223, 0.0206507, 0.0240677, 0.0321046, 0.0524574, 0.1091791, 0.2781816", \
                            "0.0192309, 0.0206748, 0.0241219, 0.0321953, 0.0525149, 0.1091916, 0.2781828", \
                            "0.0224041, 0.0238104, 0.0271057, 0.0345626, 0.0537670, 0.1096109, 0.2782374", \
                            "0.0334633, 0.0351967, 0.0392884, 0.0476933, 0.0655096, 0.1167559, 0.2802653", \
                            "0.0518130, 0.0539066, 0.0590544, 0.0698898, 0.0898997, 0.1355865, 0.2877779");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("zr_delay_9x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000956425, 0.00141285, 0.00270258, 0.00399231, 0.007636705, 0.0112811, 0.0215791, 0.0318771, 0.0609762, 0.0900753, 0.1723012, 0.254527");
                    values ("0.0421007, 0.0442049, 0.0462708, 0.0519259, 0.0574029, 0.0723412, 0.0868499, 0.1268920, 0.1663759, 0.2770924, 0.3874189, 0.6986683, 1.0097039", \
                            "0.0472259, 0.0492635, 0.0512623, 0.0567665, 0.0621328, 0.0769335, 0.0914383, 0.1316846, 0.1713866, 0.2824903, 0.3930162, 0.7045120, 1.0156491", \
                            "0.0589282, 0.0609448, 0.0629192, 0.0683457, 0.0736264, 0.0882006, 0.1025409, 0.1426011, 0.1823264, 0.2937141, 0.4044904, 0.7163862, 1.0277172", \
                            "0.0805330, 0.0831026, 0.0855784, 0.0921765, 0.0983517, 0.1138681, 0.1282502, 0.1681039, 0.2076652, 0.3189238, 0.4297823, 0.7420283, 1.0536110", \
                            "0.1168910, 0.1206448, 0.1242161, 0.1335338, 0.1419982, 0.1630622, 0.1816111, 0.2273958, 0.2678655, 0.3791098, 0.4898991, 0.8021913, 1.1139500", \
                            "0.1486685, 0.1536708, 0.1584227, 0.1707569, 0.1818563, 0.2088821, 0.2319318, 0.2865176, 0.3333800, 0.4489988, 0.5599461, 0.8723014, 1.1840938", \
                            "0.1758250, 0.1818240, 0.1875256, 0.2023419, 0.2156766, 0.2480516, 0.2754024, 0.3386763, 0.3914813, 0.5177854, 0.6300263, 0.9426599, 1.2545080", \
                            "0.2329917, 0.2405971, 0.2478429, 0.2667563, 0.2838737, 0.3257189, 0.3612019, 0.4425037, 0.5084334, 0.6591058, 0.7863291, 1.1049283, 1.4171404", \
                            "0.2880626, 0.2967697, 0.3050800, 0.3268340, 0.3466051, 0.3952555, 0.4368261, 0.5326900, 0.6102966, 0.7840387, 0.9266113, 1.2668087, 1.5797503");
                }
                cell_fall ("zr_delay_9x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000956425, 0.00141285, 0.00270258, 0.00399231, 0.007636705, 0.0112811, 0.0215791, 0.0318771, 0.0609762, 0.0900753, 0.1723012, 0.254527");
                    values ("0.0118881, 0.0123917, 0.0128890, 0.0142368, 0.0155262, 0.0189787, 0.0222678, 0.0311674, 0.0397970, 0.0636623, 0.0872508, 0.1535321, 0.2196595", \
                            "0.0169931, 0.0175534, 0.0180674, 0.0193959, 0.0205725, 0.0238883, 0.0271368, 0.0360193, 0.0446507, 0.0685257, 0.0921198, 0.1584075, 0.2245376", \
                            "0.0246607, 0.0254065, 0.0261643, 0.0281496, 0.0299655, 0.0344981, 0.0383916, 0.0475510, 0.0560947, 0.0799353, 0.1035285, 0.1698188, 0.2359498", \
                            "0.0338261, 0.0350361, 0.0361453, 0.0391802, 0.0419493, 0.0489292, 0.0549548, 0.0690499, 0.0806096, 0.1065950, 0.1300809, 0.1962915, 0.2623948", \
                            "0.0414421, 0.0432399, 0.0449792, 0.0496453, 0.0539501, 0.0647841, 0.0742365, 0.0964092, 0.1145713, 0.1550318, 0.1870382, 0.2578549, 0.3237400", \
                            "0.0414400, 0.0437972, 0.0460789, 0.0521499, 0.0577791, 0.0720066, 0.0844334, 0.1136604, 0.1376266, 0.1909144, 0.2328889, 0.3239950, 0.3950239", \
                            "0.0370502, 0.0398477, 0.0425765, 0.0498225, 0.0565813, 0.0736252, 0.0885499, 0.1236852, 0.1525210, 0.2166042, 0.2669863, 0.3759470, 0.4604940", \
                            "0.0182249, 0.0218917, 0.0254479, 0.0349648, 0.0438143, 0.0662436, 0.0859094, 0.1323305, 0.1704773, 0.2552792, 0.3218537, 0.4652556, 0.5759120", \
                            "-0.0072960, -0.0029158, 0.0013209, 0.0126814, 0.0232755, 0.0501356, 0.0737294, 0.1295137, 0.1754195, 0.2775552, 0.3577295, 0.5301455, 0.6628180");
                }
                rise_transition ("zr_delay_9x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000956425, 0.00141285, 0.00270258, 0.00399231, 0.007636705, 0.0112811, 0.0215791, 0.0318771, 0.0609762, 0.0900753, 0.1723012, 0.254527");
                    values ("0.0256765, 0.0281218, 0.0305511, 0.0373751, 0.0441840, 0.0633350, 0.0824368, 0.1362393, 0.1898870, 0.3411800, 0.4923272, 0.9192492, 1.3461008", \
                            "0.0257552, 0.0281653, 0.0306175, 0.0374376, 0.0442125, 0.0633597, 0.0824527, 0.1362432, 0.1898871, 0.3411811, 0.4923279, 0.9192488, 1.3461006", \
                            "0.0261718, 0.0285515, 0.0309195, 0.0376742, 0.0443977, 0.0634369, 0.0824896, 0.1362469, 0.1898867, 0.3411811, 0.4923275, 0.9192490, 1.3461006", \
                            "0.0340953, 0.0362009, 0.0381410, 0.0438917, 0.0498213, 0.0670594, 0.0847484, 0.1365145, 0.1899178, 0.3411807, 0.4923279, 0.9192491, 1.3461007", \
                            "0.0507759, 0.0532710, 0.0557372, 0.0624868, 0.0689867, 0.0864530, 0.1031274, 0.1485282, 0.1971038, 0.3419087, 0.4923286, 0.9192484, 1.3461005", \
                            "0.0704223, 0.0731715, 0.0758829, 0.0832633, 0.0903169, 0.1089334, 0.1263252, 0.1724757, 0.2165241, 0.3518174, 0.4956613, 0.9192490, 1.3461005", \
                            "0.0886249, 0.0916249, 0.0945740, 0.1026382, 0.1103303, 0.1304329, 0.1488935, 0.1967293, 0.2417661, 0.3687797, 0.5063904, 0.9196084, 1.3461007", \
                            "0.1249488, 0.1283616, 0.1317657, 0.1412337, 0.1503559, 0.1742178, 0.1957792, 0.2494171, 0.2976276, 0.4239435, 0.5485136, 0.9365402, 1.3490294", \
                            "0.1551476, 0.1588903, 0.1626651, 0.1732857, 0.1836569, 0.2110507, 0.2358197, 0.2963655, 0.3490587, 0.4815734, 0.6056223, 0.9704128, 1.3670988");
                }
                fall_transition ("zr_delay_9x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000956425, 0.00141285, 0.00270258, 0.00399231, 0.007636705, 0.0112811, 0.0215791, 0.0318771, 0.0609762, 0.0900753, 0.1723012, 0.254527");
                    values ("0.0073871, 0.0080300, 0.0085252, 0.0101147, 0.0116082, 0.0156474, 0.0195792, 0.0304960, 0.0412959, 0.0718460, 0.1024574, 0.1891409, 0.2759313", \
                            "0.0090873, 0.0095114, 0.0098994, 0.0110867, 0.0123057, 0.0158841, 0.0195940, 0.0304010, 0.0412518, 0.0718329, 0.1024527, 0.1891400, 0.2759310", \
                            "0.0145035, 0.0150535, 0.0155341, 0.0169003, 0.0181761, 0.0212866, 0.0240005, 0.0326786, 0.0422454, 0.0717416, 0.1024199, 0.1891384, 0.2759317", \
                            "0.0235559, 0.0243982, 0.0251799, 0.0272449, 0.0291004, 0.0337507, 0.0377576, 0.0472215, 0.0551315, 0.0785260, 0.1052981, 0.1891195, 0.2759299", \
                            "0.0393880, 0.0407288, 0.0420017, 0.0453218, 0.0483183, 0.0556130, 0.0618133, 0.0761194, 0.0878183, 0.1142329, 0.1357590, 0.2030754, 0.2805537", \
                            "0.0541794, 0.0559995, 0.0577457, 0.0622497, 0.0662984, 0.0760939, 0.0843426, 0.1031222, 0.1182379, 0.1518294, 0.1786595, 0.2401229, 0.3063585", \
                            "0.0671921, 0.0694419, 0.0715825, 0.0771253, 0.0820984, 0.0940850, 0.1041144, 0.1267665, 0.1448315, 0.1845619, 0.2159832, 0.2855849, 0.3447218", \
                            "0.0935249, 0.0966299, 0.0995765, 0.1072005, 0.1140202, 0.1303801, 0.1439527, 0.1742751, 0.1981620, 0.2499419, 0.2903240, 0.3784144, 0.4481765", \
                            "0.1168512, 0.1207002, 0.1243508, 0.1338005, 0.1422354, 0.1624040, 0.1790675, 0.2160391, 0.2449501, 0.3070850, 0.3551250, 0.4589596, 0.5404088");
                }
            }
        }
    }
}
