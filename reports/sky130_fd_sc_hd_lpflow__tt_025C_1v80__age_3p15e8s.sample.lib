/* Excerpt of sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_3p15e8s.lib with the cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1, written by zigringvth */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_3p15e8s: lpflow cells aged by NBTI, dVtp = A * t^(1/6) with A = 2 mV/s^(1/6) and t = 3.15e8 s: dVtp = +52.17 mV, dVtn = +0.00 mV, on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 419e8bb, ngspice-45, 2 workers, 2026-12-21 23:47 UTC */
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
            capacitance : 0.0024166;
            rise_capacitance : 0.0024166;
            fall_capacitance : 0.0024166;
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
                            "0.0202110, 0.0224034, 0.0245661, 0.0302544, 0.0358364, 0.0505789, 0.0651625, 0.1042078, 0.1431410, 0.2479199, 0.3526460, 0.6347745, 0.9168820", \
                            "0.0313032, 0.0349298, 0.0379963, 0.0447179, 0.0502237, 0.0649397, 0.0795385, 0.1186470, 0.1576391, 0.2624862, 0.3672409, 0.6494015, 0.9315230", \
                            "0.0410752, 0.0459774, 0.0501070, 0.0590941, 0.0663172, 0.0817539, 0.0963374, 0.1354149, 0.1744034, 0.2793024, 0.3840807, 0.6662695, 0.9484018", \
                            "0.0493272, 0.0553358, 0.0603961, 0.0713702, 0.0801295, 0.0984643, 0.1132339, 0.1522948, 0.1912536, 0.2961414, 0.4009399, 0.6831442, 0.9652825", \
                            "0.0652261, 0.0734183, 0.0803261, 0.0952485, 0.1071027, 0.1316586, 0.1507111, 0.1913970, 0.2303350, 0.3350478, 0.4398653, 0.7220621, 1.0042301", \
                            "0.0786922, 0.0887085, 0.0971709, 0.1154943, 0.1300314, 0.1600279, 0.1831379, 0.2304253, 0.2695038, 0.3742136, 0.4788512, 0.7610411, 1.0431896", \
                            "0.1051285, 0.1185111, 0.1299000, 0.1547279, 0.1745028, 0.2152639, 0.2465198, 0.3097088, 0.3580577, 0.4645739, 0.5692103, 0.8510466, 1.1330719", \
                            "0.1281668, 0.1441995, 0.1579307, 0.1880773, 0.2122271, 0.2621689, 0.3004496, 0.3775622, 0.4361146, 0.5551512, 0.6596950, 0.9414215, 1.2230639", \
                            "0.1750763, 0.1958047, 0.2137270, 0.2535429, 0.2858184, 0.3532481, 0.4052208, 0.5098201, 0.5887665, 0.7470646, 0.8677715, 1.1500034, 1.4315927", \
                            "0.2174538, 0.2417985, 0.2629732, 0.3103709, 0.3491171, 0.4307962, 0.4942046, 0.6222569, 0.7188544, 0.9116282, 1.0573359, 1.3589916, 1.6402379");
                }
                cell_fall ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0151668, 0.0178293, 0.0203751, 0.0268618, 0.0330614, 0.0492635, 0.0652224, 0.1079286, 0.1505207, 0.2651644, 0.3797625, 0.6884994, 0.9972195", \
                            "0.0193106, 0.0218750, 0.0243841, 0.0309281, 0.0372363, 0.0536633, 0.0697574, 0.1126316, 0.1552956, 0.2700150, 0.3846421, 0.6934097, 1.0021413", \
                            "0.0259172, 0.0299239, 0.0334231, 0.0412926, 0.0477691, 0.0642690, 0.0804713, 0.1235487, 0.1663303, 0.2811893, 0.3958729, 0.7047017, 1.0134568", \
                            "0.0305627, 0.0357780, 0.0403090, 0.0505091, 0.0589225, 0.0769966, 0.0931787, 0.1363060, 0.1791475, 0.2941056, 0.4088408, 0.7177285, 1.0265057", \
                            "0.0336817, 0.0399107, 0.0453269, 0.0574769, 0.0674876, 0.0889699, 0.1061416, 0.1492345, 0.1920644, 0.3070715, 0.4218305, 0.7307664, 1.0395640", \
                            "0.0377868, 0.0459877, 0.0530966, 0.0690110, 0.0820850, 0.1100752, 0.1323607, 0.1794245, 0.2221838, 0.3370807, 0.4518741, 0.7608630, 1.0696922", \
                            "0.0394501, 0.0492996, 0.0578387, 0.0769170, 0.0925657, 0.1260027, 0.1525743, 0.2082750, 0.2526076, 0.3674163, 0.4820660, 0.7910217, 1.0998434", \
                            "0.0385667, 0.0515290, 0.0627665, 0.0878829, 0.1084633, 0.1523366, 0.1871100, 0.2597061, 0.3166271, 0.4377706, 0.5522436, 0.8607861, 1.1695512", \
                            "0.0341547, 0.0496398, 0.0630792, 0.0931538, 0.1178195, 0.1704076, 0.2120437, 0.2987914, 0.3666550, 0.5074283, 0.6227921, 0.9309248, 1.2394006", \
                            "0.0175776, 0.0376315, 0.0550874, 0.0943010, 0.1265823, 0.1955958, 0.2502905, 0.3640854, 0.4528088, 0.6361608, 0.7790970, 1.0937632, 1.4016439", \
                            "-0.0036403, 0.0199893, 0.0406117, 0.0870977, 0.1254981, 0.2078844, 0.2733325, 0.4096063, 0.5157856, 0.7347313, 0.9049285, 1.2575633, 1.5646288");
                }
                rise_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0079909, 0.0107662, 0.0136136, 0.0211968, 0.0287812, 0.0492175, 0.0696650, 0.1247381, 0.1798100, 0.3282052, 0.4765980, 0.8764408, 1.2762844", \
                            "0.0090431, 0.0112710, 0.0137310, 0.0211925, 0.0287718, 0.0492371, 0.0696669, 0.1247413, 0.1798165, 0.3282054, 0.4765999, 0.8764419, 1.2762841", \
                            "0.0148956, 0.0173246, 0.0189352, 0.0242180, 0.0304589, 0.0493455, 0.0697224, 0.1247517, 0.1798288, 0.3282225, 0.4766125, 0.8764499, 1.2762904", \
                            "0.0202572, 0.0231280, 0.0256452, 0.0314166, 0.0362297, 0.0523822, 0.0707042, 0.1248580, 0.1799032, 0.3282700, 0.4766318, 0.8764626, 1.2763008", \
                            "0.0251316, 0.0285415, 0.0314361, 0.0380710, 0.0437445, 0.0576353, 0.0742634, 0.1252745, 0.1799820, 0.3283171, 0.4766540, 0.8764894, 1.2763141", \
                            "0.0352279, 0.0397298, 0.0435253, 0.0519086, 0.0588518, 0.0741980, 0.0875672, 0.1316144, 0.1817347, 0.3285235, 0.4768239, 0.8764866, 1.2763701", \
                            "0.0440170, 0.0495773, 0.0542334, 0.0643169, 0.0724758, 0.0901102, 0.1046459, 0.1431778, 0.1890020, 0.3287809, 0.4769205, 0.8765670, 1.2763314", \
                            "0.0613671, 0.0690750, 0.0755265, 0.0893153, 0.1001837, 0.1228558, 0.1408874, 0.1799406, 0.2174409, 0.3402950, 0.4792807, 0.8767686, 1.2767070", \
                            "0.0763616, 0.0858491, 0.0938458, 0.1109921, 0.1244122, 0.1518937, 0.1732262, 0.2183658, 0.2551824, 0.3638503, 0.4921315, 0.8771596, 1.2768615", \
                            "0.1064868, 0.1191241, 0.1299791, 0.1536251, 0.1722641, 0.2100122, 0.2386015, 0.2967094, 0.3424284, 0.4426910, 0.5495619, 0.8946466, 1.2785565", \
                            "0.1334669, 0.1484333, 0.1614726, 0.1903178, 0.2133616, 0.2602944, 0.2956064, 0.3660520, 0.4200300, 0.5340420, 0.6306615, 0.9398391, 1.2982439");
                }
                fall_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076231, 0.0105075, 0.0133192, 0.0210562, 0.0287704, 0.0495592, 0.0703648, 0.1264297, 0.1824919, 0.3335612, 0.4846314, 0.8916900, 1.2987488", \
                            "0.0086048, 0.0109728, 0.0135255, 0.0210390, 0.0287747, 0.0495853, 0.0703678, 0.1264380, 0.1824970, 0.3335635, 0.4846342, 0.8916901, 1.2987497", \
                            "0.0139052, 0.0166515, 0.0190199, 0.0245809, 0.0308242, 0.0498927, 0.0704319, 0.1264989, 0.1825332, 0.3335759, 0.4846370, 0.8916977, 1.2987555", \
                            "0.0189831, 0.0224220, 0.0254189, 0.0322215, 0.0378216, 0.0538707, 0.0722048, 0.1264807, 0.1826219, 0.3336355, 0.4846831, 0.8917180, 1.2987662", \
                            "0.0234798, 0.0275896, 0.0311184, 0.0390133, 0.0456118, 0.0605811, 0.0770062, 0.1275596, 0.1826224, 0.3336938, 0.4846770, 0.8917323, 1.2987884", \
                            "0.0325236, 0.0379417, 0.0425406, 0.0526817, 0.0610055, 0.0791429, 0.0940165, 0.1371161, 0.1866723, 0.3338204, 0.4849087, 0.8917348, 1.2988496", \
                            "0.0404374, 0.0469765, 0.0525020, 0.0645974, 0.0744232, 0.0955756, 0.1127546, 0.1525384, 0.1972359, 0.3356086, 0.4851728, 0.8919893, 1.2988824", \
                            "0.0563038, 0.0649914, 0.0723149, 0.0882587, 0.1010770, 0.1282368, 0.1499206, 0.1964356, 0.2350931, 0.3547687, 0.4915931, 0.8922530, 1.2989544", \
                            "0.0702885, 0.0807233, 0.0895443, 0.1087552, 0.1241445, 0.1565000, 0.1820944, 0.2363054, 0.2799138, 0.3872510, 0.5118831, 0.8936248, 1.2996341", \
                            "0.0988799, 0.1124492, 0.1240285, 0.1494009, 0.1697748, 0.2123879, 0.2457214, 0.3151688, 0.3701526, 0.4877016, 0.5920879, 0.9278249, 1.3074774", \
                            "0.1247060, 0.1406832, 0.1544241, 0.1847676, 0.2092745, 0.2606012, 0.3006065, 0.3832774, 0.4480558, 0.5847472, 0.6951316, 0.9941773, 1.3437293");
                }
            }
        }
    }
}
