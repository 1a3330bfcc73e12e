/* Excerpt of sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_3p15e8s.lib with the cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1, written by zigringvth */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_3p15e8s: lpflow cells aged by NBTI, dVtp = A * t^(1/6) with A = 2 mV/s^(1/6) and t = 3.15e8 s: dVtp = +52.17 mV, dVtn = +0.00 mV, on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth liberty -j 2 --build /tmp/zr/full`, zigringvth 0.1.0 at commit 01c0d2a-dirty, ngspice-45, 2 workers, 2026-12-21 12:57 UTC */
library ("sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_3p15e8s") {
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
    lu_table_template ("zr_delay_8x8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
    lu_table_template ("zr_delay_12x14") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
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
            capacitance : 0.0024066;
            rise_capacitance : 0.0024166;
            fall_capacitance : 0.0023966;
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
                    values ("0.0139865, 0.0163212, 0.0185452, 0.0242634, 0.0298143, 0.0444697, 0.0589913, 0.0979555, 0.1368532, 0.2415901, 0.3463000, 0.6284113, 0.9105130", \
                            "0.0202110, 0.0224034, 0.0245661, 0.0302544, 0.0358364, 0.0505887, 0.0651735, 0.1042192, 0.1431555, 0.2479339, 0.3526603, 0.6347886, 0.9168967", \
                            "0.0313032, 0.0349298, 0.0379963, 0.0447179, 0.0502237, 0.0649425, 0.0795585, 0.1186813, 0.1576674, 0.2625189, 0.3672767, 0.6494386, 0.9315603", \
                            "0.0410752, 0.0459774, 0.0501070, 0.0590941, 0.0663172, 0.0817526, 0.0963348, 0.1354638, 0.1744594, 0.2793537, 0.3841313, 0.6663292, 0.9484618", \
                            "0.0493272, 0.0553358, 0.0603961, 0.0713702, 0.0801295, 0.0984730, 0.1132407, 0.1523312, 0.1913214, 0.2962155, 0.4010081, 0.6832267, 0.9653687", \
                            "0.0652261, 0.0734183, 0.0803261, 0.0952485, 0.1071027, 0.1316574, 0.1507104, 0.1913860, 0.2303484, 0.3351720, 0.4399697, 0.7221998, 1.0043523", \
                            "0.0786922, 0.0887085, 0.0971709, 0.1154943, 0.1300314, 0.1600271, 0.1831442, 0.2304467, 0.2695016, 0.3742535, 0.4789651, 0.7611967, 1.0433608", \
                            "0.1051285, 0.1185111, 0.1299000, 0.1547279, 0.1745028, 0.2152696, 0.2465217, 0.3097224, 0.3580724, 0.4646153, 0.5692733, 0.8512674, 1.1333824", \
                            "0.1281668, 0.1441995, 0.1579307, 0.1880773, 0.2122271, 0.2621705, 0.3004533, 0.3775664, 0.4361085, 0.5551683, 0.6597386, 0.9415855, 1.2234192", \
                            "0.1750763, 0.1958047, 0.2137270, 0.2535429, 0.2858184, 0.3532502, 0.4052243, 0.5098333, 0.5887777, 0.7470925, 0.8677968, 1.1501145, 1.4317532", \
                            "0.2174538, 0.2417985, 0.2629732, 0.3103709, 0.3491171, 0.4307960, 0.4942034, 0.6222649, 0.7188684, 0.9116440, 1.0573882, 1.3588785, 1.6404835");
                }
                cell_fall ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0151668, 0.0178293, 0.0203751, 0.0268618, 0.0330614, 0.0492635, 0.0652224, 0.1079286, 0.1505207, 0.2651644, 0.3797625, 0.6884994, 0.9972195", \
                            "0.0193106, 0.0218750, 0.0243841, 0.0309281, 0.0372363, 0.0536716, 0.0697647, 0.1126410, 0.1553047, 0.2700244, 0.3846519, 0.6934199, 1.0021515", \
                            "0.0259172, 0.0299239, 0.0334231, 0.0412926, 0.0477691, 0.0642719, 0.0804808, 0.1235730, 0.1663515, 0.2812119, 0.3958982, 0.7047275, 1.0134830", \
                            "0.0305627, 0.0357780, 0.0403090, 0.0505091, 0.0589225, 0.0769962, 0.0931825, 0.1363388, 0.1791731, 0.2941460, 0.4088831, 0.7177701, 1.0265488", \
                            "0.0336817, 0.0399107, 0.0453269, 0.0574769, 0.0674876, 0.0889758, 0.1061449, 0.1492475, 0.1921064, 0.3071201, 0.4218898, 0.7308229, 1.0396225", \
                            "0.0377868, 0.0459877, 0.0530966, 0.0690110, 0.0820850, 0.1100760, 0.1323754, 0.1794311, 0.2222073, 0.3371716, 0.4519673, 0.7609581, 1.0697831", \
                            "0.0394501, 0.0492996, 0.0578387, 0.0769170, 0.0925657, 0.1260024, 0.1525782, 0.2082780, 0.2526270, 0.3674548, 0.4821400, 0.7911434, 1.0999852", \
                            "0.0385667, 0.0515290, 0.0627665, 0.0878829, 0.1084633, 0.1523403, 0.1871175, 0.2597286, 0.3166592, 0.4377880, 0.5522817, 0.8609586, 1.1697432", \
                            "0.0341547, 0.0496398, 0.0630792, 0.0931538, 0.1178195, 0.1704117, 0.2120492, 0.2987999, 0.3666516, 0.5075132, 0.6228517, 0.9311251, 1.2396881", \
                            "0.0175776, 0.0376315, 0.0550874, 0.0943010, 0.1265823, 0.1955976, 0.2502905, 0.3640853, 0.4528060, 0.6361975, 0.7791668, 1.0938134, 1.4018056", \
                            "-0.0036403, 0.0199893, 0.0406117, 0.0870977, 0.1254981, 0.2078854, 0.2733350, 0.4096173, 0.5158004, 0.7347835, 0.9049949, 1.2576182, 1.5647768");
                }
                rise_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0079909, 0.0107662, 0.0136136, 0.0211968, 0.0287812, 0.0492175, 0.0696650, 0.1247381, 0.1798100, 0.3282052, 0.4765980, 0.8764408, 1.2762844", \
                            "0.0090431, 0.0112710, 0.0137310, 0.0211925, 0.0287718, 0.0492234, 0.0696647, 0.1247389, 0.1798109, 0.3282052, 0.4765980, 0.8764412, 1.2762845", \
                            "0.0148956, 0.0173246, 0.0189352, 0.0242180, 0.0304589, 0.0493171, 0.0696673, 0.1247602, 0.1798150, 0.3282160, 0.4766022, 0.8764440, 1.2762879", \
                            "0.0202572, 0.0231280, 0.0256452, 0.0314166, 0.0362297, 0.0523478, 0.0707301, 0.1247881, 0.1798480, 0.3282256, 0.4766202, 0.8764524, 1.2762874", \
                            "0.0251316, 0.0285415, 0.0314361, 0.0380710, 0.0437445, 0.0576282, 0.0742177, 0.1251389, 0.1798952, 0.3282660, 0.4766128, 0.8764625, 1.2763013", \
                            "0.0352279, 0.0397298, 0.0435253, 0.0519086, 0.0588518, 0.0741674, 0.0875112, 0.1315681, 0.1817126, 0.3282933, 0.4767245, 0.8765048, 1.2763301", \
                            "0.0440170, 0.0495773, 0.0542334, 0.0643169, 0.0724758, 0.0900816, 0.1046208, 0.1430445, 0.1888775, 0.3285948, 0.4768288, 0.8765241, 1.2763801", \
                            "0.0613671, 0.0690750, 0.0755265, 0.0893153, 0.1001837, 0.1228358, 0.1408480, 0.1798867, 0.2172877, 0.3402028, 0.4789397, 0.8765358, 1.2763742", \
                            "0.0763616, 0.0858491, 0.0938458, 0.1109921, 0.1244122, 0.1518842, 0.1732209, 0.2183027, 0.2551012, 0.3635928, 0.4916941, 0.8767587, 1.2767070", \
                            "0.1064868, 0.1191241, 0.1299791, 0.1536251, 0.1722641, 0.2100130, 0.2385827, 0.2966817, 0.3423719, 0.4424884, 0.5494448, 0.8941400, 1.2777781", \
                            "0.1334669, 0.1484333, 0.1614726, 0.1903178, 0.2133616, 0.2602913, 0.2955936, 0.3659984, 0.4199622, 0.5338434, 0.6301870, 0.9392618, 1.2966459");
                }
                fall_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076231, 0.0105075, 0.0133192, 0.0210562, 0.0287704, 0.0495592, 0.0703648, 0.1264297, 0.1824919, 0.3335612, 0.4846314, 0.8916900, 1.2987488", \
                            "0.0086048, 0.0109728, 0.0135255, 0.0210390, 0.0287747, 0.0495571, 0.0703727, 0.1264270, 0.1824954, 0.3335617, 0.4846323, 0.8916899, 1.2987490", \
                            "0.0139052, 0.0166515, 0.0190199, 0.0245809, 0.0308242, 0.0498434, 0.0704059, 0.1264628, 0.1825056, 0.3335737, 0.4846413, 0.8916936, 1.2987497", \
                            "0.0189831, 0.0224220, 0.0254189, 0.0322215, 0.0378216, 0.0538278, 0.0721300, 0.1264918, 0.1825608, 0.3335782, 0.4846539, 0.8917040, 1.2987593", \
                            "0.0234798, 0.0275896, 0.0311184, 0.0390133, 0.0456118, 0.0605692, 0.0769465, 0.1275116, 0.1825557, 0.3336033, 0.4846790, 0.8917070, 1.2987702", \
                            "0.0325236, 0.0379417, 0.0425406, 0.0526817, 0.0610055, 0.0790956, 0.0939631, 0.1370101, 0.1865752, 0.3337614, 0.4847882, 0.8917628, 1.2987819", \
                            "0.0404374, 0.0469765, 0.0525020, 0.0645974, 0.0744232, 0.0955508, 0.1127191, 0.1524324, 0.1971140, 0.3352197, 0.4847549, 0.8918511, 1.2988220", \
                            "0.0563038, 0.0649914, 0.0723149, 0.0882587, 0.1010770, 0.1282211, 0.1498941, 0.1963492, 0.2349562, 0.3543521, 0.4910162, 0.8919566, 1.2990697", \
                            "0.0702885, 0.0807233, 0.0895443, 0.1087552, 0.1241445, 0.1564916, 0.1820792, 0.2362258, 0.2798735, 0.3872403, 0.5119779, 0.8929087, 1.2991875", \
                            "0.0988799, 0.1124492, 0.1240285, 0.1494009, 0.1697748, 0.2123823, 0.2457147, 0.3151489, 0.3700851, 0.4876618, 0.5917940, 0.9273462, 1.3056329", \
                            "0.1247060, 0.1406832, 0.1544241, 0.1847676, 0.2092745, 0.2605959, 0.3006037, 0.3832608, 0.4480134, 0.5846052, 0.6948137, 0.9935776, 1.3427674");
                }
            }
        }
    }
}
