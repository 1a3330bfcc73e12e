/* Excerpt of sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e7s.lib with the cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1, written by zigringvth */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e7s: lpflow cells aged by NBTI, dVtp = A * t^(1/6) with A = 2 mV/s^(1/6) and t = 1e7 s: dVtp = +29.36 mV, dVtn = +0.00 mV, on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth liberty -j 2 --build /tmp/zr/full`, zigringvth 0.1.0 at commit 01c0d2a-dirty, ngspice-45, 2 workers, 2026-12-21 12:54 UTC */
library ("sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e7s") {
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
    lu_table_template ("zr_delay_8x9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("zr_delay_8x10") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("zr_delay_11x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        always_on : true;
        pg_pin ("KAPWR") {
            pg_type : backup_power;
            voltage_name : "KAPWR";
        }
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
            capacitance : 0.0024225;
            rise_capacitance : 0.0024322;
            fall_capacitance : 0.0024128;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            clock : false;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            power_down_function : "!KAPWR+VGND";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.191355;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0136625, 0.0158952, 0.0180603, 0.0236014, 0.0289665, 0.0431541, 0.0572063, 0.0949122, 0.1325521, 0.2339048, 0.3352304, 0.6082236, 0.8812076", \
                            "0.0197659, 0.0218859, 0.0239704, 0.0294847, 0.0348798, 0.0491553, 0.0632679, 0.1010542, 0.1387306, 0.2401230, 0.3414650, 0.6144746, 0.8874649", \
                            "0.0301433, 0.0337641, 0.0368430, 0.0435886, 0.0489920, 0.0632377, 0.0773757, 0.1152348, 0.1529576, 0.2544200, 0.3557927, 0.6288363, 0.9018386", \
                            "0.0392121, 0.0441005, 0.0482250, 0.0572095, 0.0644324, 0.0797287, 0.0938345, 0.1316856, 0.1694250, 0.2709277, 0.3723218, 0.6453931, 0.9184066", \
                            "0.0467842, 0.0527666, 0.0578091, 0.0687691, 0.0775218, 0.0958595, 0.1104068, 0.1482252, 0.1859626, 0.2874575, 0.3888666, 0.6619582, 0.9349809", \
                            "0.0611986, 0.0693126, 0.0761716, 0.0910313, 0.1028568, 0.1273822, 0.1464261, 0.1865423, 0.2242189, 0.3256679, 0.4270545, 0.7001569, 0.9731991", \
                            "0.0732929, 0.0831600, 0.0915297, 0.1097173, 0.1241870, 0.1541098, 0.1772009, 0.2244758, 0.2626279, 0.3640176, 0.4653383, 0.7383960, 1.0114527", \
                            "0.0968489, 0.1099018, 0.1210634, 0.1455354, 0.1651226, 0.2056628, 0.2368193, 0.2999351, 0.3482659, 0.4526129, 0.5538719, 0.8266952, 1.0996860", \
                            "0.1172475, 0.1327852, 0.1461540, 0.1756891, 0.1994948, 0.2489968, 0.2870899, 0.3639959, 0.4224763, 0.5413548, 0.6425340, 0.9152646, 1.1880639", \
                            "0.1585242, 0.1784414, 0.1957323, 0.2343727, 0.2659037, 0.3322610, 0.3837228, 0.4877512, 0.5664735, 0.7245816, 0.8451960, 1.1197317, 1.3923623", \
                            "0.1955965, 0.2188819, 0.2392059, 0.2849417, 0.3225598, 0.4024720, 0.4649594, 0.5919209, 0.6880706, 0.8803989, 1.0259757, 1.3245242, 1.5968406");
                }
                cell_fall ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0151806, 0.0178499, 0.0204036, 0.0269105, 0.0331255, 0.0493499, 0.0653190, 0.1080372, 0.1506336, 0.2652822, 0.3798819, 0.6886208, 0.9973416", \
                            "0.0193170, 0.0218796, 0.0243897, 0.0309435, 0.0372641, 0.0537260, 0.0698353, 0.1127328, 0.1554056, 0.2701351, 0.3847666, 0.6935386, 1.0022717", \
                            "0.0259522, 0.0299453, 0.0334361, 0.0412970, 0.0477740, 0.0642908, 0.0805153, 0.1236359, 0.1664297, 0.2813085, 0.3960026, 0.7048404, 1.0135988", \
                            "0.0306493, 0.0358429, 0.0403562, 0.0505317, 0.0589347, 0.0770052, 0.0931996, 0.1363805, 0.1792319, 0.2942291, 0.4089773, 0.7178769, 1.0266605", \
                            "0.0338333, 0.0400270, 0.0454185, 0.0575300, 0.0675206, 0.0889900, 0.1061581, 0.1492772, 0.1921524, 0.3071923, 0.4219752, 0.7309243, 1.0397304", \
                            "0.0381324, 0.0462643, 0.0533228, 0.0691606, 0.0821931, 0.1101291, 0.1324075, 0.1794543, 0.2222390, 0.3372268, 0.4520378, 0.7610488, 1.0698830", \
                            "0.0400535, 0.0497930, 0.0582476, 0.0772010, 0.0927769, 0.1261180, 0.1526526, 0.2083148, 0.2526590, 0.3675019, 0.4822016, 0.7912265, 1.1000789", \
                            "0.0400040, 0.0527269, 0.0637918, 0.0886167, 0.1090287, 0.1526817, 0.1873510, 0.2598443, 0.3167347, 0.4378393, 0.5523382, 0.8610324, 1.1698282", \
                            "0.0366589, 0.0517695, 0.0649320, 0.0945196, 0.1188953, 0.1710809, 0.2125264, 0.2990505, 0.3668120, 0.5075956, 0.6229204, 0.9312003, 1.2397717", \
                            "0.0230291, 0.0424315, 0.0593777, 0.0976346, 0.1292978, 0.1973849, 0.2516041, 0.3648278, 0.4533030, 0.6364450, 0.7793266, 1.0939191, 1.4019065", \
                            "0.0051232, 0.0278669, 0.0477810, 0.0928798, 0.1303350, 0.2112107, 0.2758439, 0.4110804, 0.5168073, 0.7353047, 0.9053283, 1.2577858, 1.5649185");
                }
                rise_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0078261, 0.0105209, 0.0132266, 0.0206129, 0.0279837, 0.0478144, 0.0676423, 0.1210748, 0.1745030, 0.3184676, 0.4624328, 0.8503425, 1.2382529", \
                            "0.0089970, 0.0111241, 0.0135120, 0.0206378, 0.0279908, 0.0478100, 0.0676468, 0.1210772, 0.1745061, 0.3184698, 0.4624334, 0.8503431, 1.2382529", \
                            "0.0149921, 0.0173547, 0.0191443, 0.0240861, 0.0299800, 0.0480390, 0.0676699, 0.1210780, 0.1745219, 0.3184801, 0.4624413, 0.8503474, 1.2382562", \
                            "0.0202899, 0.0231546, 0.0256889, 0.0315500, 0.0361816, 0.0514860, 0.0690318, 0.1211377, 0.1745323, 0.3184748, 0.4624412, 0.8503466, 1.2382587", \
                            "0.0251360, 0.0285430, 0.0314717, 0.0381321, 0.0437897, 0.0571732, 0.0729774, 0.1217133, 0.1745614, 0.3185317, 0.4624609, 0.8503672, 1.2382727", \
                            "0.0350299, 0.0395855, 0.0434252, 0.0518622, 0.0588294, 0.0741716, 0.0871377, 0.1290570, 0.1771595, 0.3186255, 0.4625279, 0.8504064, 1.2383014", \
                            "0.0436018, 0.0492168, 0.0539364, 0.0641409, 0.0723608, 0.0900437, 0.1045976, 0.1414986, 0.1851784, 0.3190918, 0.4626393, 0.8504670, 1.2383100", \
                            "0.0604438, 0.0681853, 0.0747061, 0.0886851, 0.0997031, 0.1225807, 0.1406775, 0.1798683, 0.2156276, 0.3328473, 0.4657451, 0.8504802, 1.2384948", \
                            "0.0750132, 0.0844666, 0.0924919, 0.1098237, 0.1234330, 0.1512611, 0.1727908, 0.2180865, 0.2550557, 0.3583417, 0.4805316, 0.8508483, 1.2386560", \
                            "0.1044774, 0.1168684, 0.1276028, 0.1512199, 0.1700167, 0.2082916, 0.2372774, 0.2959814, 0.3419077, 0.4414933, 0.5432553, 0.8723106, 1.2409244", \
                            "0.1310576, 0.1455840, 0.1583398, 0.1868671, 0.2099095, 0.2573040, 0.2931346, 0.3644915, 0.4189780, 0.5333089, 0.6280690, 0.9226141, 1.2653827");
                }
                fall_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076259, 0.0105075, 0.0133225, 0.0210573, 0.0287702, 0.0495576, 0.0703664, 0.1264298, 0.1824929, 0.3335620, 0.4846321, 0.8916905, 1.2987492", \
                            "0.0086036, 0.0109725, 0.0135251, 0.0210406, 0.0287760, 0.0495590, 0.0703726, 0.1264285, 0.1824959, 0.3335625, 0.4846324, 0.8916902, 1.2987495", \
                            "0.0139011, 0.0166545, 0.0190227, 0.0245835, 0.0308245, 0.0498416, 0.0704063, 0.1264625, 0.1825073, 0.3335746, 0.4846420, 0.8916943, 1.2987504", \
                            "0.0189759, 0.0224206, 0.0254156, 0.0322231, 0.0378234, 0.0538271, 0.0721258, 0.1264933, 0.1825618, 0.3335798, 0.4846537, 0.8917042, 1.2987596", \
                            "0.0234378, 0.0275620, 0.0311048, 0.0390056, 0.0456090, 0.0605687, 0.0769438, 0.1275068, 0.1825577, 0.3336051, 0.4846801, 0.8917067, 1.2987706", \
                            "0.0323829, 0.0378367, 0.0424483, 0.0526237, 0.0609674, 0.0790800, 0.0939525, 0.1370013, 0.1865691, 0.3337626, 0.4847883, 0.8917626, 1.2987814", \
                            "0.0401600, 0.0467350, 0.0522956, 0.0644520, 0.0743166, 0.0954963, 0.1126816, 0.1524156, 0.1971034, 0.3352154, 0.4847574, 0.8918517, 1.2988215", \
                            "0.0557321, 0.0644169, 0.0717730, 0.0878136, 0.1007084, 0.1279966, 0.1497416, 0.1962695, 0.2349095, 0.3543350, 0.4910029, 0.8919552, 1.2990702", \
                            "0.0694623, 0.0798245, 0.0886426, 0.1079302, 0.1234252, 0.1560065, 0.1817254, 0.2360366, 0.2797482, 0.3871917, 0.5119522, 0.8929005, 1.2991894", \
                            "0.0976226, 0.1109542, 0.1224021, 0.1476946, 0.1681419, 0.2110708, 0.2446698, 0.3145261, 0.3696746, 0.4874573, 0.5916789, 0.9273056, 1.3056150", \
                            "0.1232113, 0.1387760, 0.1522571, 0.1822927, 0.2067536, 0.2583365, 0.2986866, 0.3819979, 0.4471372, 0.5841677, 0.6945373, 0.9934707, 1.3427293");
                }
            }
        }
    }
}
