/* Excerpt of sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib with the cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1, written by zigringvth */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80: lpflow cells at the fresh state on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 419e8bb, ngspice-45, 2 workers, 2026-12-21 23:47 UTC */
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
            capacitance : 0.0024524;
            rise_capacitance : 0.0024524;
            fall_capacitance : 0.0024523;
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
                            "0.0191931, 0.0212556, 0.0232573, 0.0285318, 0.0337152, 0.0474270, 0.0609699, 0.0972580, 0.1334436, 0.2308199, 0.3281468, 0.5903416, 0.8525164", \
                            "0.0286695, 0.0322800, 0.0353516, 0.0421035, 0.0474773, 0.0611479, 0.0747232, 0.1110824, 0.1472827, 0.2447277, 0.3420777, 0.6043057, 0.8664921", \
                            "0.0368327, 0.0417044, 0.0458217, 0.0547911, 0.0620154, 0.0772263, 0.0907680, 0.1271233, 0.1633146, 0.2607845, 0.3581585, 0.6204085, 0.8826060", \
                            "0.0435421, 0.0494835, 0.0545073, 0.0654327, 0.0741754, 0.0925081, 0.1069227, 0.1432298, 0.1794427, 0.2769086, 0.3742594, 0.6365173, 0.8987202", \
                            "0.0561174, 0.0641105, 0.0708889, 0.0856465, 0.0974225, 0.1219000, 0.1409186, 0.1805557, 0.2167316, 0.3141953, 0.4114318, 0.6736731, 0.9359060", \
                            "0.0665124, 0.0761617, 0.0843854, 0.1023605, 0.1167281, 0.1465344, 0.1695729, 0.2168197, 0.2541497, 0.3515181, 0.4487194, 0.7109526, 0.9730742", \
                            "0.0865256, 0.0991258, 0.1099705, 0.1339167, 0.1532174, 0.1934030, 0.2244049, 0.2873817, 0.3356323, 0.4378027, 0.5350412, 0.7971485, 1.0590032", \
                            "0.1036573, 0.1185473, 0.1314301, 0.1601078, 0.1834078, 0.2322375, 0.2700246, 0.3466185, 0.4049692, 0.5237351, 0.6214199, 0.8833590, 1.1449533", \
                            "0.1379079, 0.1568238, 0.1733159, 0.2104130, 0.2409232, 0.3057300, 0.3564112, 0.4595490, 0.5378904, 0.6956564, 0.8161176, 1.0824745, 1.3440589", \
                            "0.1683118, 0.1903180, 0.2096006, 0.2532341, 0.2893713, 0.3668390, 0.4279814, 0.5532795, 0.6487308, 0.8403287, 0.9856389, 1.2819484, 1.5434685");
                }
                cell_fall ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0151979, 0.0178754, 0.0204385, 0.0269709, 0.0332054, 0.0494592, 0.0654415, 0.1081763, 0.1507783, 0.2654334, 0.3800356, 0.6887768, 0.9974989", \
                            "0.0193283, 0.0218870, 0.0243979, 0.0309627, 0.0372981, 0.0537935, 0.0699172, 0.1128400, 0.1555249, 0.2702677, 0.3849039, 0.6936807, 1.0024160", \
                            "0.0260071, 0.0299813, 0.0334600, 0.0413069, 0.0477825, 0.0643160, 0.0805494, 0.1237118, 0.1665076, 0.2814090, 0.3961112, 0.7049596, 1.0137220", \
                            "0.0307820, 0.0359416, 0.0404329, 0.0505725, 0.0589590, 0.0770226, 0.0932190, 0.1364400, 0.1792815, 0.2942949, 0.4090549, 0.7179720, 1.0267611", \
                            "0.0340585, 0.0402046, 0.0455609, 0.0576171, 0.0675779, 0.0890224, 0.1061765, 0.1493287, 0.1921690, 0.3072566, 0.4220260, 0.7309973, 1.0398103", \
                            "0.0386430, 0.0466752, 0.0536691, 0.0693948, 0.0823653, 0.1102199, 0.1324500, 0.1794922, 0.2222596, 0.3373370, 0.4520364, 0.7610702, 1.0699205", \
                            "0.0409571, 0.0505311, 0.0588745, 0.0776423, 0.0931096, 0.1263080, 0.1527716, 0.2083910, 0.2526895, 0.3675879, 0.4822095, 0.7912131, 1.1000587", \
                            "0.0421399, 0.0545291, 0.0653464, 0.0897471, 0.1099115, 0.1532213, 0.1877205, 0.2600415, 0.3168261, 0.4379253, 0.5523827, 0.8611847, 1.1697497", \
                            "0.0403133, 0.0549284, 0.0677062, 0.0966036, 0.1205532, 0.1721314, 0.2132729, 0.2994683, 0.3670771, 0.5077301, 0.6229687, 0.9314060, 1.2396021", \
                            "0.0307596, 0.0493372, 0.0656250, 0.1026014, 0.1334033, 0.2001473, 0.2536556, 0.3660017, 0.4540973, 0.6368671, 0.7795193, 1.0941550, 1.4018995", \
                            "0.0173290, 0.0389853, 0.0580117, 0.1013223, 0.1375142, 0.2162770, 0.2797114, 0.4133928, 0.5183962, 0.7361417, 0.9058063, 1.2580864, 1.5649981");
                }
                rise_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0075786, 0.0102276, 0.0128613, 0.0199334, 0.0270403, 0.0461490, 0.0652608, 0.1167519, 0.1682413, 0.3069777, 0.4457141, 0.8195367, 1.1933596", \
                            "0.0090951, 0.0110954, 0.0132790, 0.0199299, 0.0270538, 0.0461521, 0.0652743, 0.1167553, 0.1682463, 0.3069798, 0.4457168, 0.8195379, 1.1933599", \
                            "0.0150418, 0.0173855, 0.0193965, 0.0239798, 0.0295006, 0.0465761, 0.0652767, 0.1167617, 0.1682579, 0.3069909, 0.4457307, 0.8195440, 1.1933622", \
                            "0.0202704, 0.0231904, 0.0256790, 0.0315673, 0.0362363, 0.0505539, 0.0672153, 0.1167694, 0.1683604, 0.3070495, 0.4457604, 0.8195478, 1.1933771", \
                            "0.0250466, 0.0285117, 0.0314365, 0.0381144, 0.0437915, 0.0567565, 0.0716701, 0.1177845, 0.1683197, 0.3070636, 0.4457317, 0.8195694, 1.1933935", \
                            "0.0347164, 0.0393247, 0.0432216, 0.0517782, 0.0587735, 0.0741427, 0.0869671, 0.1263161, 0.1720013, 0.3069979, 0.4459523, 0.8196792, 1.1934476", \
                            "0.0429812, 0.0486785, 0.0534798, 0.0638505, 0.0721600, 0.0899423, 0.1045961, 0.1398851, 0.1813064, 0.3082719, 0.4460185, 0.8196239, 1.1935288", \
                            "0.0592407, 0.0669828, 0.0735494, 0.0877382, 0.0989430, 0.1221303, 0.1404316, 0.1797280, 0.2141684, 0.3245735, 0.4509454, 0.8196897, 1.1938213", \
                            "0.0733656, 0.0826968, 0.0907026, 0.1081710, 0.1219899, 0.1502947, 0.1721303, 0.2177136, 0.2550057, 0.3527383, 0.4689342, 0.8204255, 1.1939253", \
                            "0.1022004, 0.1142008, 0.1247012, 0.1481026, 0.1669733, 0.2057923, 0.2353006, 0.2948000, 0.3411877, 0.4408343, 0.5371193, 0.8479925, 1.2000394", \
                            "0.1284434, 0.1423574, 0.1546895, 0.1826094, 0.2054695, 0.2531673, 0.2895823, 0.3621555, 0.4173896, 0.5324762, 0.6269189, 0.9037900, 1.2294641");
                }
                fall_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076294, 0.0105075, 0.0133263, 0.0210585, 0.0287698, 0.0495567, 0.0703681, 0.1264296, 0.1824942, 0.3335628, 0.4846329, 0.8916911, 1.2987497", \
                            "0.0086010, 0.0109718, 0.0135244, 0.0210426, 0.0287775, 0.0495615, 0.0703672, 0.1264390, 0.1824964, 0.3335655, 0.4846351, 0.8916916, 1.2987504", \
                            "0.0138942, 0.0166563, 0.0190234, 0.0245849, 0.0308242, 0.0498252, 0.0704344, 0.1264553, 0.1825322, 0.3335744, 0.4846402, 0.8916992, 1.2987564", \
                            "0.0189573, 0.0224119, 0.0254124, 0.0322198, 0.0378215, 0.0538136, 0.0721959, 0.1264713, 0.1826243, 0.3336368, 0.4846845, 0.8917191, 1.2987675", \
                            "0.0233780, 0.0275124, 0.0310750, 0.0389916, 0.0455978, 0.0605448, 0.0769982, 0.1274372, 0.1826193, 0.3336123, 0.4846815, 0.8917315, 1.2987894", \
                            "0.0321860, 0.0376630, 0.0422938, 0.0525288, 0.0608972, 0.0790435, 0.0939791, 0.1369428, 0.1866545, 0.3336128, 0.4849078, 0.8917396, 1.2988512", \
                            "0.0397950, 0.0463908, 0.0519674, 0.0642126, 0.0741358, 0.0953919, 0.1126468, 0.1523418, 0.1972012, 0.3350288, 0.4851721, 0.8919918, 1.2988863", \
                            "0.0549946, 0.0636390, 0.0710015, 0.0871383, 0.1001470, 0.1276260, 0.1495176, 0.1960986, 0.2349645, 0.3542577, 0.4915621, 0.8918660, 1.2989502", \
                            "0.0684522, 0.0786749, 0.0874377, 0.1067597, 0.1223733, 0.1552404, 0.1811778, 0.2357003, 0.2796117, 0.3869961, 0.5118293, 0.8929295, 1.2996311", \
                            "0.0962394, 0.1092049, 0.1204303, 0.1454743, 0.1659216, 0.2091574, 0.2431075, 0.3135307, 0.3690632, 0.4869662, 0.5917887, 0.9268469, 1.3074467", \
                            "0.1216859, 0.1366770, 0.1497703, 0.1792406, 0.2035019, 0.2551963, 0.2959099, 0.3800682, 0.4457885, 0.5833613, 0.6943548, 0.9929896, 1.3436334");
                }
            }
        }
    }
}
