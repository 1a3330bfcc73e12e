/* Excerpt of sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib with the cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1, written by zigringvth */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80: lpflow cells at the fresh state on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth liberty -j 2 --build /tmp/zr/full`, zigringvth 0.1.0 at commit 01c0d2a-dirty, ngspice-45, 2 workers, 2026-12-21 12:48 UTC */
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
            capacitance : 0.0024523;
            rise_capacitance : 0.0024524;
            fall_capacitance : 0.0024522;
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
                    values ("0.0132605, 0.0154065, 0.0174638, 0.0227953, 0.0279545, 0.0415813, 0.0550783, 0.0912905, 0.1274402, 0.2247777, 0.3220897, 0.5842682, 0.8464377", \
                            "0.0191931, 0.0212556, 0.0232573, 0.0285318, 0.0337152, 0.0474270, 0.0609815, 0.0972721, 0.1334566, 0.2308331, 0.3281597, 0.5903546, 0.8525299", \
                            "0.0286695, 0.0322800, 0.0353516, 0.0421035, 0.0474773, 0.0611479, 0.0747253, 0.1110937, 0.1473163, 0.2447570, 0.3421126, 0.6043380, 0.8665257", \
                            "0.0368327, 0.0417044, 0.0458217, 0.0547911, 0.0620154, 0.0772263, 0.0907613, 0.1271294, 0.1633489, 0.2608282, 0.3582095, 0.6204612, 0.8826592", \
                            "0.0435421, 0.0494835, 0.0545073, 0.0654327, 0.0741754, 0.0925081, 0.1069160, 0.1432360, 0.1794639, 0.2769569, 0.3743187, 0.6365888, 0.8988002", \
                            "0.0561174, 0.0641105, 0.0708889, 0.0856465, 0.0974225, 0.1219000, 0.1409241, 0.1805517, 0.2167409, 0.3142067, 0.4115113, 0.6738068, 0.9360152", \
                            "0.0665124, 0.0761617, 0.0843854, 0.1023605, 0.1167281, 0.1465344, 0.1695797, 0.2168247, 0.2541516, 0.3515358, 0.4487813, 0.7110623, 0.9732550", \
                            "0.0865256, 0.0991258, 0.1099705, 0.1339167, 0.1532174, 0.1934030, 0.2244101, 0.2873830, 0.3356379, 0.4378105, 0.5350168, 0.7972055, 1.0592121", \
                            "0.1036573, 0.1185473, 0.1314301, 0.1601078, 0.1834078, 0.2322375, 0.2700273, 0.3466206, 0.4049744, 0.5237452, 0.6214064, 0.8834266, 1.1452904", \
                            "0.1379079, 0.1568238, 0.1733159, 0.2104130, 0.2409232, 0.3057300, 0.3564148, 0.4595497, 0.5379171, 0.6956680, 0.8161969, 1.0825078, 1.3441563", \
                            "0.1683118, 0.1903180, 0.2096006, 0.2532341, 0.2893713, 0.3668390, 0.4279834, 0.5532788, 0.6487272, 0.8403364, 0.9856271, 1.2819277, 1.5435753");
                }
                cell_fall ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0151979, 0.0178754, 0.0204385, 0.0269709, 0.0332054, 0.0494592, 0.0654415, 0.1081763, 0.1507783, 0.2654334, 0.3800356, 0.6887768, 0.9974989", \
                            "0.0193283, 0.0218870, 0.0243979, 0.0309627, 0.0372981, 0.0537935, 0.0699238, 0.1128493, 0.1555341, 0.2702770, 0.3849137, 0.6936911, 1.0024262", \
                            "0.0260071, 0.0299813, 0.0334600, 0.0413069, 0.0477825, 0.0643160, 0.0805581, 0.1237218, 0.1665286, 0.2814317, 0.3961360, 0.7049851, 1.0137482", \
                            "0.0307820, 0.0359416, 0.0404329, 0.0505725, 0.0589590, 0.0770226, 0.0932229, 0.1364499, 0.1793060, 0.2943344, 0.4090975, 0.7180135, 1.0268038", \
                            "0.0340585, 0.0402046, 0.0455609, 0.0576171, 0.0675779, 0.0890224, 0.1061795, 0.1493304, 0.1922110, 0.3072906, 0.4220839, 0.7310539, 1.0398685", \
                            "0.0386430, 0.0466752, 0.0536691, 0.0693948, 0.0823653, 0.1102199, 0.1324634, 0.1794943, 0.2222832, 0.3373515, 0.4521284, 0.7611650, 1.0700109", \
                            "0.0409571, 0.0505311, 0.0588745, 0.0776423, 0.0931096, 0.1263080, 0.1527771, 0.2083908, 0.2527088, 0.3675941, 0.4822826, 0.7913338, 1.1001996", \
                            "0.0421399, 0.0545291, 0.0653464, 0.0897471, 0.1099115, 0.1532213, 0.1877270, 0.2600444, 0.3168601, 0.4379245, 0.5524200, 0.8612508, 1.1699401", \
                            "0.0403133, 0.0549284, 0.0677062, 0.0966036, 0.1205532, 0.1721314, 0.2132794, 0.2994666, 0.3670756, 0.5077471, 0.6230276, 0.9314453, 1.2398862", \
                            "0.0307596, 0.0493372, 0.0656250, 0.1026014, 0.1334033, 0.2001473, 0.2536598, 0.3660062, 0.4541023, 0.6368707, 0.7795870, 1.0941683, 1.4020576", \
                            "0.0173290, 0.0389853, 0.0580117, 0.1013223, 0.1375142, 0.2162770, 0.2797155, 0.4133950, 0.5184097, 0.7361514, 0.9058702, 1.2581011, 1.5651415");
                }
                rise_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0075786, 0.0102276, 0.0128613, 0.0199334, 0.0270403, 0.0461490, 0.0652608, 0.1167519, 0.1682413, 0.3069777, 0.4457141, 0.8195367, 1.1933596", \
                            "0.0090951, 0.0110954, 0.0132790, 0.0199299, 0.0270538, 0.0461521, 0.0652563, 0.1167552, 0.1682432, 0.3069778, 0.4457153, 0.8195373, 1.1933598", \
                            "0.0150418, 0.0173855, 0.0193965, 0.0239798, 0.0295006, 0.0465761, 0.0652853, 0.1167648, 0.1682591, 0.3069829, 0.4457238, 0.8195411, 1.1933604", \
                            "0.0202704, 0.0231904, 0.0256790, 0.0315673, 0.0362363, 0.0505539, 0.0671995, 0.1167671, 0.1682842, 0.3070025, 0.4457328, 0.8195501, 1.1933632", \
                            "0.0250466, 0.0285117, 0.0314365, 0.0381144, 0.0437915, 0.0567565, 0.0716227, 0.1177775, 0.1682677, 0.3069957, 0.4457429, 0.8195586, 1.1933775", \
                            "0.0347164, 0.0393247, 0.0432216, 0.0517782, 0.0587735, 0.0741427, 0.0869412, 0.1263020, 0.1719506, 0.3070296, 0.4458149, 0.8195961, 1.1934048", \
                            "0.0429812, 0.0486785, 0.0534798, 0.0638505, 0.0721600, 0.0899423, 0.1045421, 0.1398594, 0.1811284, 0.3081912, 0.4459501, 0.8196676, 1.1934588", \
                            "0.0592407, 0.0669828, 0.0735494, 0.0877382, 0.0989430, 0.1221303, 0.1404046, 0.1796933, 0.2140551, 0.3244737, 0.4510175, 0.8196679, 1.1934271", \
                            "0.0733656, 0.0826968, 0.0907026, 0.1081710, 0.1219899, 0.1502947, 0.1721079, 0.2177011, 0.2548585, 0.3526075, 0.4685319, 0.8201382, 1.1935665", \
                            "0.1022004, 0.1142008, 0.1247012, 0.1481026, 0.1669733, 0.2057923, 0.2352871, 0.2947935, 0.3411372, 0.4408014, 0.5369201, 0.8477929, 1.1988725", \
                            "0.1284434, 0.1423574, 0.1546895, 0.1826094, 0.2054695, 0.2531673, 0.2895748, 0.3621506, 0.4173442, 0.5324132, 0.6267511, 0.9037152, 1.2287366");
                }
                fall_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076294, 0.0105075, 0.0133263, 0.0210585, 0.0287698, 0.0495567, 0.0703681, 0.1264296, 0.1824942, 0.3335628, 0.4846329, 0.8916911, 1.2987497", \
                            "0.0086010, 0.0109718, 0.0135244, 0.0210426, 0.0287775, 0.0495615, 0.0703725, 0.1264303, 0.1824966, 0.3335634, 0.4846326, 0.8916909, 1.2987502", \
                            "0.0138942, 0.0166563, 0.0190234, 0.0245849, 0.0308242, 0.0498252, 0.0704068, 0.1264474, 0.1825094, 0.3335758, 0.4846427, 0.8916952, 1.2987514", \
                            "0.0189573, 0.0224119, 0.0254124, 0.0322198, 0.0378215, 0.0538136, 0.0721203, 0.1264485, 0.1825630, 0.3335819, 0.4846535, 0.8917044, 1.2987599", \
                            "0.0233780, 0.0275124, 0.0310750, 0.0389916, 0.0455978, 0.0605448, 0.0769390, 0.1274087, 0.1825602, 0.3336301, 0.4846815, 0.8917064, 1.2987710", \
                            "0.0321860, 0.0376630, 0.0422938, 0.0525288, 0.0608972, 0.0790435, 0.0939303, 0.1369281, 0.1865606, 0.3336302, 0.4847885, 0.8917623, 1.2987808", \
                            "0.0397950, 0.0463908, 0.0519674, 0.0642126, 0.0741358, 0.0953919, 0.1126128, 0.1523010, 0.1970865, 0.3350657, 0.4847607, 0.8918524, 1.2988209", \
                            "0.0549946, 0.0636390, 0.0710015, 0.0871383, 0.1001470, 0.1276260, 0.1494861, 0.1960783, 0.2348293, 0.3542203, 0.4909838, 0.8918433, 1.2990709", \
                            "0.0684522, 0.0786749, 0.0874377, 0.1067597, 0.1223733, 0.1552404, 0.1811541, 0.2356838, 0.2795405, 0.3868943, 0.5119120, 0.8926028, 1.2991921", \
                            "0.0962394, 0.1092049, 0.1204303, 0.1454743, 0.1659216, 0.2091574, 0.2430921, 0.3135204, 0.3690074, 0.4868740, 0.5914894, 0.9265246, 1.3055881", \
                            "0.1216859, 0.1366770, 0.1497703, 0.1792406, 0.2035019, 0.2551963, 0.2959101, 0.3800630, 0.4457425, 0.5833138, 0.6940847, 0.9927508, 1.3426690");
                }
            }
        }
    }
}
