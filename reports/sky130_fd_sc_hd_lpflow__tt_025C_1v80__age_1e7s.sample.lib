/* Excerpt of sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e7s.lib with the cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1, written by zigringvth */
/* sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e7s: lpflow cells aged by NBTI, dVtp = A * t^(1/6) with A = 2 mV/s^(1/6) and t = 1e7 s: dVtp = +29.36 mV, dVtn = +0.00 mV, on plain netlists. */
/* Written by zigringvth from its own ngspice runs; header values are read from the kit's sky130_fd_sc_hd__tt_025C_1v80. */
/* Run: `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 419e8bb, ngspice-45, 2 workers, 2026-12-21 23:47 UTC */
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
            capacitance : 0.0024322;
            rise_capacitance : 0.0024322;
            fall_capacitance : 0.0024322;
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
                            "0.0197659, 0.0218859, 0.0239704, 0.0294847, 0.0348798, 0.0491439, 0.0632567, 0.1010422, 0.1387174, 0.2401098, 0.3414513, 0.6144610, 0.8874508", \
                            "0.0301433, 0.0337641, 0.0368430, 0.0435886, 0.0489920, 0.0632361, 0.0773616, 0.1152100, 0.1529271, 0.2543870, 0.3557594, 0.6288014, 0.9018031", \
                            "0.0392121, 0.0441005, 0.0482250, 0.0572095, 0.0644324, 0.0797327, 0.0938236, 0.1316654, 0.1693857, 0.2708748, 0.3722644, 0.6453340, 0.9183483", \
                            "0.0467842, 0.0527666, 0.0578091, 0.0687691, 0.0775218, 0.0958543, 0.1104169, 0.1482174, 0.1859256, 0.2873820, 0.3887981, 0.6618814, 0.9349025", \
                            "0.0611986, 0.0693126, 0.0761716, 0.0910313, 0.1028568, 0.1273786, 0.1464191, 0.1865408, 0.2242181, 0.3255833, 0.4269170, 0.7000365, 0.9730775", \
                            "0.0732929, 0.0831600, 0.0915297, 0.1097173, 0.1241870, 0.1541056, 0.1772032, 0.2244624, 0.2626151, 0.3639860, 0.4651503, 0.7382678, 1.0112749", \
                            "0.0968489, 0.1099018, 0.1210634, 0.1455354, 0.1651226, 0.2056611, 0.2368167, 0.2999282, 0.3482593, 0.4526160, 0.5537942, 0.8263854, 1.0994297", \
                            "0.1172475, 0.1327852, 0.1461540, 0.1756891, 0.1994948, 0.2489941, 0.2870830, 0.3639872, 0.4224510, 0.5413424, 0.6425377, 0.9150203, 1.1877908", \
                            "0.1585242, 0.1784414, 0.1957323, 0.2343727, 0.2659037, 0.3322592, 0.3837189, 0.4877521, 0.5664518, 0.7245179, 0.8451645, 1.1197493, 1.3922281", \
                            "0.1955965, 0.2188819, 0.2392059, 0.2849417, 0.3225598, 0.4024696, 0.4649564, 0.5919130, 0.6880573, 0.8803423, 1.0259084, 1.3244744, 1.5968567");
                }
                cell_fall ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0151806, 0.0178499, 0.0204036, 0.0269105, 0.0331255, 0.0493499, 0.0653190, 0.1080372, 0.1506336, 0.2652822, 0.3798819, 0.6886208, 0.9973416", \
                            "0.0193170, 0.0218796, 0.0243897, 0.0309435, 0.0372641, 0.0537175, 0.0698283, 0.1127234, 0.1553964, 0.2701258, 0.3847568, 0.6935284, 1.0022615", \
                            "0.0259522, 0.0299453, 0.0334361, 0.0412970, 0.0477740, 0.0642879, 0.0805062, 0.1236114, 0.1664087, 0.2812859, 0.3959776, 0.7048149, 1.0135729", \
                            "0.0306493, 0.0358429, 0.0403562, 0.0505317, 0.0589347, 0.0770055, 0.0931957, 0.1363477, 0.1792068, 0.2941890, 0.4089349, 0.7178353, 1.0266176", \
                            "0.0338333, 0.0400270, 0.0454185, 0.0575300, 0.0675206, 0.0889840, 0.1061549, 0.1492645, 0.1921104, 0.3071439, 0.4219166, 0.7308677, 1.0396719", \
                            "0.0381324, 0.0462643, 0.0533228, 0.0691606, 0.0821931, 0.1101286, 0.1323933, 0.1794477, 0.2222154, 0.3371367, 0.4519451, 0.7609537, 1.0697922", \
                            "0.0400535, 0.0497930, 0.0582476, 0.0772010, 0.0927769, 0.1261194, 0.1526481, 0.2083114, 0.2526396, 0.3674637, 0.4821278, 0.7911052, 1.0999375", \
                            "0.0400040, 0.0527269, 0.0637918, 0.0886167, 0.1090287, 0.1526773, 0.1873440, 0.2598226, 0.3167019, 0.4378220, 0.5523005, 0.8608608, 1.1696368", \
                            "0.0366589, 0.0517695, 0.0649320, 0.0945196, 0.1188953, 0.1710776, 0.2125184, 0.2990409, 0.3668147, 0.5075103, 0.6228612, 0.9310012, 1.2394856", \
                            "0.0230291, 0.0424315, 0.0593777, 0.0976346, 0.1292978, 0.1973849, 0.2516025, 0.3648217, 0.4533029, 0.6364058, 0.7792576, 1.0938698, 1.4017463", \
                            "0.0051232, 0.0278669, 0.0477810, 0.0928798, 0.1303350, 0.2112096, 0.2758410, 0.4110725, 0.5167930, 0.7352509, 0.9052629, 1.2577319, 1.5647723");
                }
                rise_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0078261, 0.0105209, 0.0132266, 0.0206129, 0.0279837, 0.0478144, 0.0676423, 0.1210748, 0.1745030, 0.3184676, 0.4624328, 0.8503425, 1.2382529", \
                            "0.0089970, 0.0111241, 0.0135120, 0.0206378, 0.0279908, 0.0478197, 0.0676531, 0.1210790, 0.1745083, 0.3184696, 0.4624332, 0.8503434, 1.2382537", \
                            "0.0149921, 0.0173547, 0.0191443, 0.0240861, 0.0299800, 0.0480525, 0.0677008, 0.1211007, 0.1745459, 0.3184902, 0.4624496, 0.8503505, 1.2382568", \
                            "0.0202899, 0.0231546, 0.0256889, 0.0315500, 0.0361816, 0.0514897, 0.0691203, 0.1211715, 0.1746147, 0.3185015, 0.4624595, 0.8503589, 1.2382691", \
                            "0.0251360, 0.0285430, 0.0314717, 0.0381321, 0.0437897, 0.0572125, 0.0729827, 0.1217835, 0.1746433, 0.3185867, 0.4625024, 0.8503703, 1.2382653", \
                            "0.0350299, 0.0395855, 0.0434252, 0.0518622, 0.0588294, 0.0741733, 0.0872152, 0.1290920, 0.1773037, 0.3187514, 0.4626906, 0.8504608, 1.2383181", \
                            "0.0436018, 0.0492168, 0.0539364, 0.0641409, 0.0723608, 0.0900509, 0.1046473, 0.1416125, 0.1852892, 0.3192672, 0.4628833, 0.8505309, 1.2384332", \
                            "0.0604438, 0.0681853, 0.0747061, 0.0886851, 0.0997031, 0.1225967, 0.1406925, 0.1799259, 0.2157429, 0.3329598, 0.4663145, 0.8508268, 1.2386743", \
                            "0.0750132, 0.0844666, 0.0924919, 0.1098237, 0.1234330, 0.1512744, 0.1728099, 0.2181352, 0.2552109, 0.3584733, 0.4807991, 0.8512444, 1.2386507", \
                            "0.1044774, 0.1168684, 0.1276028, 0.1512199, 0.1700167, 0.2083033, 0.2372836, 0.2959889, 0.3419709, 0.4415897, 0.5434981, 0.8728220, 1.2410366", \
                            "0.1310576, 0.1455840, 0.1583398, 0.1868671, 0.2099095, 0.2573098, 0.2931417, 0.3645203, 0.4190251, 0.5335128, 0.6286626, 0.9229981, 1.2659590");
                }
                fall_transition ("zr_delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.000923625, 0.00134725, 0.00248871, 0.00363017, 0.00670583, 0.00978149, 0.01806885, 0.0263562, 0.04868655, 0.0710169, 0.1311859, 0.191355");
                    values ("0.0076259, 0.0105075, 0.0133225, 0.0210573, 0.0287702, 0.0495576, 0.0703664, 0.1264298, 0.1824929, 0.3335620, 0.4846321, 0.8916905, 1.2987492", \
                            "0.0086036, 0.0109725, 0.0135251, 0.0210406, 0.0287760, 0.0495866, 0.0703664, 0.1264385, 0.1824967, 0.3335644, 0.4846346, 0.8916908, 1.2987500", \
                            "0.0139011, 0.0166545, 0.0190227, 0.0245835, 0.0308245, 0.0498910, 0.0704330, 0.1264999, 0.1825328, 0.3335752, 0.4846384, 0.8916984, 1.2987559", \
                            "0.0189759, 0.0224206, 0.0254156, 0.0322231, 0.0378234, 0.0538696, 0.0722010, 0.1264833, 0.1826230, 0.3336361, 0.4846837, 0.8917185, 1.2987668", \
                            "0.0234378, 0.0275620, 0.0311048, 0.0390056, 0.0456090, 0.0605798, 0.0770034, 0.1275577, 0.1826211, 0.3336931, 0.4846790, 0.8917320, 1.2987889", \
                            "0.0323829, 0.0378367, 0.0424483, 0.0526237, 0.0609674, 0.0791249, 0.0940043, 0.1371073, 0.1866648, 0.3338230, 0.4849083, 0.8917369, 1.2988503", \
                            "0.0401600, 0.0467350, 0.0522956, 0.0644520, 0.0743166, 0.0955178, 0.1127165, 0.1525214, 0.1972224, 0.3356046, 0.4851725, 0.8919904, 1.2988841", \
                            "0.0557321, 0.0644169, 0.0717730, 0.0878136, 0.1007084, 0.1280110, 0.1497702, 0.1963580, 0.2350458, 0.3547466, 0.4915805, 0.8922513, 1.2989526", \
                            "0.0694623, 0.0798245, 0.0886426, 0.1079302, 0.1234252, 0.1560086, 0.1817446, 0.2361189, 0.2798013, 0.3872067, 0.5118622, 0.8936247, 1.2996329", \
                            "0.0976226, 0.1109542, 0.1224021, 0.1476946, 0.1681419, 0.2110783, 0.2446835, 0.3145438, 0.3697275, 0.4874838, 0.5919748, 0.9277826, 1.3074651", \
                            "0.1232113, 0.1387760, 0.1522571, 0.1822927, 0.2067536, 0.2583373, 0.2986961, 0.3820215, 0.4471813, 0.5842949, 0.6948369, 0.9940760, 1.3436922");
                }
            }
        }
    }
}
