/* Excerpt of sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e5s.lib with the cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1, written by zigringvth */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e5s: lpflow cells aged by NBTI, dVtp = A * t^(1/6) with A = 2 mV/s^(1/6) and t = 1e5 s: dVtp = +13.63 mV, dVtn = +0.00 mV, on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth liberty -j 2 --build /tmp/zr/full`, zigringvth 0.1.0 at commit 01c0d2a-dirty, ngspice-45, 2 workers, 2026-12-21 12:51 UTC */
library ("sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e5s") {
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
            capacitance : 0.0024430;
            rise_capacitance : 0.0024430;
            fall_capacitance : 0.0024430;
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
                    values ("0.0134456, 0.0156285, 0.0177358, 0.0231639, 0.0284165, 0.0422939, 0.0560422, 0.0929321, 0.1297570, 0.2289130, 0.3280423, 0.5951186, 0.8621858", \
                            "0.0194626, 0.0215466, 0.0235856, 0.0289698, 0.0342402, 0.0482089, 0.0620187, 0.0989887, 0.1358485, 0.2350443, 0.3341890, 0.6012820, 0.8683550", \
                            "0.0293499, 0.0329724, 0.0360397, 0.0427958, 0.0481765, 0.0621012, 0.0759297, 0.1129648, 0.1498825, 0.2491427, 0.3483163, 0.6154420, 0.8825275", \
                            "0.0379414, 0.0428087, 0.0469298, 0.0559171, 0.0631346, 0.0783707, 0.0921679, 0.1291941, 0.1661136, 0.2654166, 0.3646145, 0.6317661, 0.8988644", \
                            "0.0450445, 0.0510064, 0.0560352, 0.0669816, 0.0757267, 0.0940620, 0.1085252, 0.1455124, 0.1824149, 0.2817117, 0.3809247, 0.6480952, 0.9152056", \
                            "0.0584642, 0.0665157, 0.0733290, 0.0881421, 0.0999411, 0.1244417, 0.1434756, 0.1832884, 0.2201704, 0.3193890, 0.4185930, 0.6857688, 0.9528884", \
                            "0.0696383, 0.0793900, 0.0876862, 0.1057646, 0.1201816, 0.1500461, 0.1731130, 0.2203718, 0.2580303, 0.3572221, 0.4563370, 0.7234892, 0.9906072", \
                            "0.0912699, 0.1040862, 0.1150788, 0.1392781, 0.1587197, 0.1990781, 0.2301628, 0.2931969, 0.3414996, 0.4445673, 0.5436502, 0.8105682, 1.0776140", \
                            "0.1099021, 0.1250920, 0.1382038, 0.1672883, 0.1908327, 0.2399882, 0.2779249, 0.3546665, 0.4130860, 0.5318957, 0.6310665, 0.8978299, 1.1646576", \
                            "0.1473862, 0.1667602, 0.1836195, 0.2214346, 0.2524258, 0.3179743, 0.3690351, 0.4726078, 0.5511441, 0.7090616, 0.8296343, 1.0995704, 1.3662125", \
                            "0.1808665, 0.2034526, 0.2232110, 0.2678108, 0.3046383, 0.3832594, 0.4450505, 0.5711538, 0.6669461, 0.8588936, 1.0043321, 1.3014499, 1.5679543");
                }
                cell_fall ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0151899, 0.0178637, 0.0204225, 0.0269432, 0.0331686, 0.0494087, 0.0653847, 0.1081116, 0.1507113, 0.2653632, 0.3799643, 0.6887044, 0.9974257", \
                            "0.0193232, 0.0218833, 0.0243939, 0.0309539, 0.0372826, 0.0537625, 0.0698831, 0.1127955, 0.1554746, 0.2702112, 0.3848455, 0.6936203, 1.0023545", \
                            "0.0259801, 0.0299632, 0.0334479, 0.0413017, 0.0477782, 0.0643037, 0.0805384, 0.1236784, 0.1664829, 0.2813747, 0.3960742, 0.7049180, 1.0136789", \
                            "0.0307174, 0.0358932, 0.0403951, 0.0505518, 0.0589465, 0.0770127, 0.0932118, 0.1364089, 0.1792718, 0.2942857, 0.4090419, 0.7179502, 1.0267374", \
                            "0.0339496, 0.0401182, 0.0454912, 0.0575740, 0.0675492, 0.0890028, 0.1061689, 0.1492978, 0.1921838, 0.3072415, 0.4220336, 0.7309938, 1.0398045", \
                            "0.0383978, 0.0464761, 0.0535002, 0.0692799, 0.0822805, 0.1101741, 0.1324353, 0.1794727, 0.2222621, 0.3372651, 0.4520863, 0.7611111, 1.0699516", \
                            "0.0405174, 0.0501712, 0.0585684, 0.0774261, 0.0929461, 0.1262130, 0.1527150, 0.2083457, 0.2526843, 0.3675356, 0.4822446, 0.7912839, 1.1001435", \
                            "0.0411046, 0.0536540, 0.0645911, 0.0891939, 0.1094786, 0.1529567, 0.1875412, 0.2599406, 0.3167976, 0.4378798, 0.5523806, 0.8610850, 1.1698877", \
                            "0.0385563, 0.0534022, 0.0663626, 0.0955868, 0.1197416, 0.1716145, 0.2129096, 0.2992558, 0.3669446, 0.5076633, 0.6229749, 0.9312559, 1.2398320", \
                            "0.0270736, 0.0460308, 0.0626252, 0.1001995, 0.1314094, 0.1987985, 0.2526526, 0.3654219, 0.4537072, 0.6366486, 0.7794577, 1.0940032, 1.4019842", \
                            "0.0115378, 0.0336911, 0.0531270, 0.0972638, 0.1340464, 0.2138110, 0.2778211, 0.4122534, 0.5176198, 0.7357299, 0.9056015, 1.2579223, 1.5650317");
                }
                rise_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076968, 0.0103683, 0.0130384, 0.0202530, 0.0274468, 0.0468974, 0.0663393, 0.1187070, 0.1710719, 0.3121732, 0.4532736, 0.8334665, 1.2136600", \
                            "0.0090041, 0.0111218, 0.0133874, 0.0202623, 0.0274548, 0.0469104, 0.0663396, 0.1187030, 0.1710733, 0.3121753, 0.4532749, 0.8334674, 1.2136601", \
                            "0.0149468, 0.0174131, 0.0192539, 0.0240010, 0.0297234, 0.0472462, 0.0663670, 0.1187243, 0.1710849, 0.3121874, 0.4532792, 0.8334718, 1.2136615", \
                            "0.0202759, 0.0231474, 0.0257206, 0.0315860, 0.0361856, 0.0509598, 0.0680252, 0.1187589, 0.1711428, 0.3121969, 0.4532922, 0.8334717, 1.2136693", \
                            "0.0251052, 0.0285390, 0.0314582, 0.0381334, 0.0438004, 0.0569302, 0.0722225, 0.1195855, 0.1711472, 0.3122420, 0.4532948, 0.8334763, 1.2136746", \
                            "0.0348608, 0.0394423, 0.0433261, 0.0518400, 0.0587917, 0.0741647, 0.0870167, 0.1275794, 0.1742224, 0.3123448, 0.4534015, 0.8335010, 1.2137056", \
                            "0.0432741, 0.0489471, 0.0536955, 0.0639903, 0.0722571, 0.0899932, 0.1045643, 0.1405925, 0.1829437, 0.3132543, 0.4535224, 0.8335836, 1.2137462", \
                            "0.0597896, 0.0675416, 0.0741011, 0.0882004, 0.0993122, 0.1223572, 0.1405492, 0.1798010, 0.2147578, 0.3283705, 0.4577354, 0.8338891, 1.2138459", \
                            "0.0741087, 0.0835117, 0.0915337, 0.1089529, 0.1226861, 0.1507701, 0.1724532, 0.2179119, 0.2549459, 0.3552525, 0.4739657, 0.8342565, 1.2141683", \
                            "0.1032152, 0.1154051, 0.1260142, 0.1495464, 0.1684000, 0.2069938, 0.2362551, 0.2953885, 0.3415371, 0.4411167, 0.5393711, 0.8592006, 1.2177549", \
                            "0.1295873, 0.1437892, 0.1563271, 0.1845523, 0.2075196, 0.2551232, 0.2912751, 0.3633138, 0.4181168, 0.5329646, 0.6273463, 0.9124530, 1.2444912");
                }
                fall_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076278, 0.0105075, 0.0133246, 0.0210579, 0.0287700, 0.0495564, 0.0703673, 0.1264297, 0.1824936, 0.3335625, 0.4846326, 0.8916908, 1.2987495", \
                            "0.0086021, 0.0109721, 0.0135247, 0.0210417, 0.0287768, 0.0495604, 0.0703726, 0.1264295, 0.1824963, 0.3335630, 0.4846326, 0.8916906, 1.2987499", \
                            "0.0138979, 0.0166559, 0.0190236, 0.0245845, 0.0308245, 0.0498404, 0.0704065, 0.1264623, 0.1825085, 0.3335753, 0.4846424, 0.8916948, 1.2987509", \
                            "0.0189674, 0.0224170, 0.0254139, 0.0322222, 0.0378229, 0.0538262, 0.0721229, 0.1264942, 0.1825624, 0.3335810, 0.4846536, 0.8917043, 1.2987598", \
                            "0.0234061, 0.0275368, 0.0310907, 0.0389993, 0.0456040, 0.0605669, 0.0769415, 0.1275034, 0.1825590, 0.3336063, 0.4846808, 0.8917065, 1.2987708", \
                            "0.0322776, 0.0377495, 0.0423709, 0.0525764, 0.0609331, 0.0790644, 0.0939419, 0.1369942, 0.1865647, 0.3337634, 0.4847884, 0.8917625, 1.2987811", \
                            "0.0399714, 0.0465575, 0.0521288, 0.0643313, 0.0742263, 0.0954482, 0.1126478, 0.1524008, 0.1970949, 0.3352123, 0.4847592, 0.8918521, 1.2988212", \
                            "0.0553276, 0.0640028, 0.0713637, 0.0874631, 0.1004223, 0.1278108, 0.1496136, 0.1962012, 0.2348696, 0.3543214, 0.4909930, 0.8919543, 1.2990706", \
                            "0.0689093, 0.0792054, 0.0879985, 0.1073148, 0.1228785, 0.1556153, 0.1814359, 0.2358787, 0.2796429, 0.3871515, 0.5119318, 0.8928943, 1.2991909", \
                            "0.0968459, 0.1099869, 0.1213240, 0.1465041, 0.1669625, 0.2100736, 0.2438623, 0.3140211, 0.3693380, 0.4872879, 0.5915836, 0.9272733, 1.3056012", \
                            "0.1223367, 0.1375963, 0.1508764, 0.1806302, 0.2050045, 0.2566803, 0.2972395, 0.3810221, 0.4464296, 0.5838089, 0.6943095, 0.9933832, 1.3426987");
                }
            }
        }
    }
}
