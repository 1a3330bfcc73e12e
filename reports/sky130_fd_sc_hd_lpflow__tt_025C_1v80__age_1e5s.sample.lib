/* Excerpt of sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e5s.lib with the cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1, written by zigringvth */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e5s: lpflow cells aged by NBTI, dVtp = A * t^(1/6) with A = 2 mV/s^(1/6) and t = 1e5 s: dVtp = +13.63 mV, dVtn = +0.00 mV, on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 419e8bb, ngspice-45, 2 workers, 2026-12-21 23:47 UTC */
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
                            "0.0194626, 0.0215466, 0.0235856, 0.0289698, 0.0342402, 0.0482021, 0.0620093, 0.0989768, 0.1358352, 0.2350309, 0.3341761, 0.6012686, 0.8683414", \
                            "0.0293499, 0.0329724, 0.0360397, 0.0427958, 0.0481765, 0.0620998, 0.0759278, 0.1129420, 0.1498555, 0.2491107, 0.3482814, 0.6154077, 0.8824932", \
                            "0.0379414, 0.0428087, 0.0469298, 0.0559171, 0.0631346, 0.0783731, 0.0921648, 0.1291643, 0.1660562, 0.2653665, 0.3645638, 0.6317116, 0.8988060", \
                            "0.0450445, 0.0510064, 0.0560352, 0.0669816, 0.0757267, 0.0940607, 0.1085149, 0.1454862, 0.1824016, 0.2816580, 0.3808429, 0.6480262, 0.9151291", \
                            "0.0584642, 0.0665157, 0.0733290, 0.0881421, 0.0999411, 0.1244401, 0.1434757, 0.1833058, 0.2201300, 0.3193296, 0.4185038, 0.6856678, 0.9527744", \
                            "0.0696383, 0.0793900, 0.0876862, 0.1057646, 0.1201816, 0.1500406, 0.1731130, 0.2203689, 0.2580472, 0.3571937, 0.4562126, 0.7233011, 0.9904497", \
                            "0.0912699, 0.1040862, 0.1150788, 0.1392781, 0.1587197, 0.1990752, 0.2301538, 0.2931864, 0.3414696, 0.4445737, 0.5436252, 0.8103699, 1.0773642", \
                            "0.1099021, 0.1250920, 0.1382038, 0.1672883, 0.1908327, 0.2399848, 0.2779261, 0.3546667, 0.4130684, 0.5318613, 0.6311235, 0.8977038, 1.1643817", \
                            "0.1473862, 0.1667602, 0.1836195, 0.2214346, 0.2524258, 0.3179725, 0.3690331, 0.4725934, 0.5511253, 0.7090260, 0.8296072, 1.0994754, 1.3661068", \
                            "0.1808665, 0.2034526, 0.2232110, 0.2678108, 0.3046383, 0.3832584, 0.4450504, 0.5711449, 0.6669334, 0.8588477, 1.0042925, 1.3014654, 1.5679754");
                }
                cell_fall ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0151899, 0.0178637, 0.0204225, 0.0269432, 0.0331686, 0.0494087, 0.0653847, 0.1081116, 0.1507113, 0.2653632, 0.3799643, 0.6887044, 0.9974257", \
                            "0.0193232, 0.0218833, 0.0243939, 0.0309539, 0.0372826, 0.0537540, 0.0698762, 0.1127861, 0.1554655, 0.2702019, 0.3848357, 0.6936101, 1.0023443", \
                            "0.0259801, 0.0299632, 0.0334479, 0.0413017, 0.0477782, 0.0643008, 0.0805295, 0.1236539, 0.1664619, 0.2813521, 0.3960493, 0.7048925, 1.0136528", \
                            "0.0307174, 0.0358932, 0.0403951, 0.0505518, 0.0589465, 0.0770130, 0.0932080, 0.1363760, 0.1792470, 0.2942460, 0.4089994, 0.7179087, 1.0266946", \
                            "0.0339496, 0.0401182, 0.0454912, 0.0575740, 0.0675492, 0.0889969, 0.1061658, 0.1492855, 0.1921418, 0.3071933, 0.4219753, 0.7309372, 1.0397461", \
                            "0.0383978, 0.0464761, 0.0535002, 0.0692799, 0.0822805, 0.1101738, 0.1324214, 0.1794661, 0.2222385, 0.3371756, 0.4519940, 0.7610162, 1.0698610", \
                            "0.0405174, 0.0501712, 0.0585684, 0.0774261, 0.0929461, 0.1262139, 0.1527100, 0.2083420, 0.2526650, 0.3674977, 0.4821713, 0.7911630, 1.1000024", \
                            "0.0411046, 0.0536540, 0.0645911, 0.0891939, 0.1094786, 0.1529517, 0.1875344, 0.2599193, 0.3167642, 0.4378626, 0.5523431, 0.8609140, 1.1696968", \
                            "0.0385563, 0.0534022, 0.0663626, 0.0955868, 0.1197416, 0.1716138, 0.2129012, 0.2992450, 0.3669467, 0.5075775, 0.6229159, 0.9310579, 1.2395469", \
                            "0.0270736, 0.0460308, 0.0626252, 0.1001995, 0.1314094, 0.1987954, 0.2526477, 0.3654153, 0.4537046, 0.6366072, 0.7793894, 1.0939546, 1.4018250", \
                            "0.0115378, 0.0336911, 0.0531270, 0.0972638, 0.1340464, 0.2138111, 0.2778196, 0.4122479, 0.5176060, 0.7356748, 0.9055369, 1.2578691, 1.5648870");
                }
                rise_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076968, 0.0103683, 0.0130384, 0.0202530, 0.0274468, 0.0468974, 0.0663393, 0.1187070, 0.1710719, 0.3121732, 0.4532736, 0.8334665, 1.2136600", \
                            "0.0090041, 0.0111218, 0.0133874, 0.0202623, 0.0274548, 0.0469194, 0.0663376, 0.1187065, 0.1710764, 0.3121769, 0.4532763, 0.8334683, 1.2136608", \
                            "0.0149468, 0.0174131, 0.0192539, 0.0240010, 0.0297234, 0.0472518, 0.0663822, 0.1187635, 0.1711020, 0.3121822, 0.4532880, 0.8334710, 1.2136664", \
                            "0.0202759, 0.0231474, 0.0257206, 0.0315860, 0.0361856, 0.0509923, 0.0680500, 0.1188268, 0.1711110, 0.3122233, 0.4533207, 0.8334810, 1.2136699", \
                            "0.0251052, 0.0285390, 0.0314582, 0.0381334, 0.0438004, 0.0569658, 0.0722857, 0.1196803, 0.1711246, 0.3122869, 0.4533323, 0.8334997, 1.2136924", \
                            "0.0348608, 0.0394423, 0.0433261, 0.0518400, 0.0587917, 0.0741690, 0.0870267, 0.1276371, 0.1744125, 0.3124237, 0.4533440, 0.8335860, 1.2137345", \
                            "0.0432741, 0.0489471, 0.0536955, 0.0639903, 0.0722571, 0.0900252, 0.1045937, 0.1406486, 0.1829584, 0.3132298, 0.4536750, 0.8334982, 1.2138134", \
                            "0.0597896, 0.0675416, 0.0741011, 0.0882004, 0.0993122, 0.1223770, 0.1405776, 0.1798571, 0.2148649, 0.3285262, 0.4576929, 0.8340629, 1.2137324", \
                            "0.0741087, 0.0835117, 0.0915337, 0.1089529, 0.1226861, 0.1507838, 0.1724608, 0.2179800, 0.2550654, 0.3554958, 0.4741234, 0.8347510, 1.2145996", \
                            "0.1032152, 0.1154051, 0.1260142, 0.1495464, 0.1684000, 0.2069948, 0.2362662, 0.2954305, 0.3416106, 0.4412172, 0.5400232, 0.8599923, 1.2187779", \
                            "0.1295873, 0.1437892, 0.1563271, 0.1845523, 0.2075196, 0.2551248, 0.2912914, 0.3633443, 0.4181856, 0.5330638, 0.6273617, 0.9128297, 1.2452058");
                }
                fall_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076278, 0.0105075, 0.0133246, 0.0210579, 0.0287700, 0.0495564, 0.0703673, 0.1264297, 0.1824936, 0.3335625, 0.4846326, 0.8916908, 1.2987495", \
                            "0.0086021, 0.0109721, 0.0135247, 0.0210417, 0.0287768, 0.0495874, 0.0703658, 0.1264387, 0.1824965, 0.3335650, 0.4846349, 0.8916912, 1.2987502", \
                            "0.0138979, 0.0166559, 0.0190236, 0.0245845, 0.0308245, 0.0498899, 0.0704338, 0.1265005, 0.1825325, 0.3335748, 0.4846393, 0.8916988, 1.2987562", \
                            "0.0189674, 0.0224170, 0.0254139, 0.0322222, 0.0378229, 0.0538683, 0.0721983, 0.1264850, 0.1826237, 0.3336365, 0.4846841, 0.8917188, 1.2987672", \
                            "0.0234061, 0.0275368, 0.0310907, 0.0389993, 0.0456040, 0.0605774, 0.0770009, 0.1275565, 0.1826201, 0.3336927, 0.4846804, 0.8917317, 1.2987892", \
                            "0.0322776, 0.0377495, 0.0423709, 0.0525764, 0.0609331, 0.0791072, 0.0939923, 0.1371002, 0.1866594, 0.3338248, 0.4849080, 0.8917383, 1.2988508", \
                            "0.0399714, 0.0465575, 0.0521288, 0.0643313, 0.0742263, 0.0954670, 0.1126823, 0.1525064, 0.1972117, 0.3356018, 0.4851723, 0.8919912, 1.2988853", \
                            "0.0553276, 0.0640028, 0.0713637, 0.0874631, 0.1004223, 0.1278240, 0.1496437, 0.1962915, 0.2350053, 0.3547291, 0.4915710, 0.8922501, 1.2989513", \
                            "0.0689093, 0.0792054, 0.0879985, 0.1073148, 0.1228785, 0.1556221, 0.1814583, 0.2359634, 0.2797065, 0.3871700, 0.5118455, 0.8936246, 1.2996319", \
                            "0.0968459, 0.1099869, 0.1213240, 0.1465041, 0.1669625, 0.2100803, 0.2438617, 0.3140427, 0.3693834, 0.4873035, 0.5918813, 0.9277487, 1.3074557", \
                            "0.1223367, 0.1375963, 0.1508764, 0.1806302, 0.2050045, 0.2566811, 0.2972476, 0.3810247, 0.4464748, 0.5839240, 0.6945942, 0.9939933, 1.3436624");
                }
            }
        }
    }
}
