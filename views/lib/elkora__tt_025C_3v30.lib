library (elkora__tt_025C_3v30) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);

    /* THRESHOLDS */
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;

    /* CONDITIONS */
    nom_process : 1;
    nom_voltage : 3.3;
    nom_temperature : 25;
    operating_conditions (tt_025C_3v30) {
        process : 1;
        voltage : 3.3;
        temperature : 25;
        tree_type : balanced_tree;
    }
    default_operating_conditions : tt_025C_3v30;
    voltage_map (VPWR, 3.3);
    voltage_map (VGND, 0);
    default_max_transition : 3;
    default_cell_leakage_power : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_fanout_load : 1;
    default_leakage_power_density : 0;

    /* TEMPLATES */
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell (elkora__tap_1) {
        area : 1.9536;
        dont_touch : true;
        dont_use : true;
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
    }

    cell (elkora__fill_1) {
        area : 1.9536;
        dont_touch : true;
        dont_use : true;
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
    }

    cell (elkora__decap_4) {
        area : 7.8144;
        dont_touch : true;
        dont_use : true;
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
    }

    cell (elkora__tiehilo_1) {
        area : 9.768;
        cell_leakage_power : 2.80505e-07;
        leakage_power () {
            related_pg_pin : VPWR;
            value : 2.80505e-07;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (HI) {
            direction : output;
            function : "1";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (LO) {
            direction : output;
            function : "0";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
    }

    cell (elkora__inv_1) {
        area : 5.8608;
        cell_leakage_power : 0.00593454;
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A";
            value : 0.0118377;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A";
            value : 3.13707e-05;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00439691;
            rise_capacitance : 0.00439715;
            fall_capacitance : 0.00439667;
            max_transition : 3;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.268561;
            max_transition : 3;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00240707, 0.00406438, 0.00686279, 0.0195665, 0.0557859, 0.268561");
                    values ( \
                        "0.0456541, 0.0607736, 0.0738383, 0.0956039, 0.192084, 0.46292, 2.04757", \
                        "0.0579229, 0.0774342, 0.0906034, 0.111784, 0.207793, 0.478859, 2.06383", \
                        "0.075245, 0.100213, 0.118509, 0.144924, 0.241, 0.511255, 2.09618", \
                        "0.103707, 0.135297, 0.158194, 0.192188, 0.310079, 0.577793, 2.16081", \
                        "0.181816, 0.230276, 0.264743, 0.314426, 0.485375, 0.827291, 2.39928", \
                        "0.278875, 0.343592, 0.38975, 0.456188, 0.680055, 1.11915, 2.77533", \
                        "0.351374, 0.425886, 0.479247, 0.556158, 0.814844, 1.31151, 3.09153" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00240707, 0.00406438, 0.00686279, 0.0195665, 0.0557859, 0.268561");
                    values ( \
                        "0.0289818, 0.0465673, 0.0642791, 0.0941911, 0.230007, 0.617213, 2.89189", \
                        "0.0424288, 0.0562949, 0.0702126, 0.096285, 0.230009, 0.617214, 2.89189", \
                        "0.0552797, 0.0773511, 0.0930587, 0.11471, 0.232608, 0.617214, 2.89189", \
                        "0.0787391, 0.104609, 0.124521, 0.154332, 0.262725, 0.617577, 2.89189", \
                        "0.150406, 0.188367, 0.215091, 0.253965, 0.399041, 0.714324, 2.89189", \
                        "0.24151, 0.293394, 0.329823, 0.381553, 0.556967, 0.934938, 2.91098", \
                        "0.310153, 0.370353, 0.413051, 0.473705, 0.674051, 1.08944, 3" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00240707, 0.00406438, 0.00686279, 0.0195665, 0.0557859, 0.268561");
                    values ( \
                        "0.040778, 0.0544901, 0.0660078, 0.0850412, 0.169027, 0.404894, 1.78583", \
                        "0.0460562, 0.0650294, 0.0785172, 0.0976193, 0.181531, 0.41765, 1.79881", \
                        "0.0505833, 0.0750792, 0.092925, 0.118907, 0.207815, 0.443505, 1.82463", \
                        "0.0521237, 0.08408, 0.107053, 0.140583, 0.256814, 0.496514, 1.8762", \
                        "0.0339391, 0.0823123, 0.117004, 0.167272, 0.339034, 0.67654, 2.06643", \
                        "-0.0145771, 0.0492141, 0.095059, 0.161487, 0.387703, 0.825051, 2.36692", \
                        "-0.0613224, 0.0117938, 0.0644758, 0.14087, 0.400951, 0.901144, 2.62036" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00240707, 0.00406438, 0.00686279, 0.0195665, 0.0557859, 0.268561");
                    values ( \
                        "0.0237361, 0.037172, 0.0504208, 0.0741692, 0.182022, 0.489553, 2.2962", \
                        "0.0348714, 0.0483971, 0.0586724, 0.078299, 0.18202, 0.489553, 2.2962", \
                        "0.0504202, 0.0686052, 0.0819384, 0.101243, 0.188736, 0.489552, 2.2962", \
                        "0.077033, 0.100115, 0.116758, 0.141668, 0.229277, 0.494678, 2.2962", \
                        "0.153749, 0.19119, 0.216903, 0.253146, 0.377137, 0.632202, 2.2962", \
                        "0.250517, 0.3032, 0.339461, 0.390128, 0.553404, 0.874297, 2.36183", \
                        "0.322984, 0.385078, 0.428164, 0.488464, 0.68088, 1.04011, 2.50439" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00240707, 0.00406438, 0.00686279, 0.0195665, 0.0557859, 0.268561");
                    values ( \
                        "0.0378866, 0.0386828, 0.0392616, 0.0399927, 0.0414646, 0.0423869, 0.0428395", \
                        "0.0391885, 0.0391976, 0.0393543, 0.0396963, 0.0408875, 0.0420239, 0.0427438", \
                        "0.0432389, 0.0424019, 0.0419798, 0.0415859, 0.0413673, 0.0419546, 0.0426811", \
                        "0.0527558, 0.0509113, 0.0497899, 0.0484169, 0.045487, 0.0436574, 0.0430144", \
                        "0.0905411, 0.0869169, 0.0843917, 0.0809592, 0.0714844, 0.0602564, 0.0483769", \
                        "0.150278, 0.145473, 0.141938, 0.136834, 0.121006, 0.0987113, 0.0655171", \
                        "0.199865, 0.19447, 0.190433, 0.184493, 0.165031, 0.135477, 0.0851521" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00240707, 0.00406438, 0.00686279, 0.0195665, 0.0557859, 0.268561");
                    values ( \
                        "-0.0113658, -0.0102956, -0.0096374, -0.00888157, -0.00755306, -0.00681555, -0.00643589", \
                        "-0.010759, -0.0103613, -0.00998261, -0.00942178, -0.00807555, -0.00709124, -0.00650549", \
                        "-0.00736324, -0.00797084, -0.0081793, -0.00826635, -0.00786729, -0.00713994, -0.00653713", \
                        "0.00169201, -0.000208522, -0.00129935, -0.00251794, -0.00468068, -0.00576843, -0.00621565", \
                        "0.0390634, 0.0350829, 0.0323027, 0.0285213, 0.0185745, 0.00835064, -0.00158387", \
                        "0.0986274, 0.0933032, 0.0893841, 0.0837196, 0.0661006, 0.0430207, 0.0132097", \
                        "0.148152, 0.142165, 0.137682, 0.131079, 0.109351, 0.077344, 0.0303226" \
                    );
                }
            }
        }
    }

    cell (elkora__buf_2) {
        area : 13.6752;
        cell_leakage_power : 0.0178065;
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A";
            value : 0.0119043;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A";
            value : 0.0237087;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00421283;
            rise_capacitance : 0.00421303;
            fall_capacitance : 0.00421264;
            max_transition : 3;
        }
        pin (X) {
            direction : output;
            function : "A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.446344;
            max_transition : 3;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1392, 0.1957, 0.2753, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00273303, 0.00848063, 0.0263155, 0.0816573, 0.143842, 0.446344");
                    values ( \
                        "0.126136, 0.141867, 0.174443, 0.261662, 0.520387, 0.808947, 2.21007", \
                        "0.149804, 0.165293, 0.19735, 0.283984, 0.542847, 0.831575, 2.23292", \
                        "0.162767, 0.178622, 0.21068, 0.296874, 0.555581, 0.844362, 2.2458", \
                        "0.175795, 0.192077, 0.225125, 0.311462, 0.569804, 0.858588, 2.26011", \
                        "0.213713, 0.231436, 0.268004, 0.356276, 0.613684, 0.902104, 2.30334", \
                        "0.224368, 0.244034, 0.283893, 0.378329, 0.635569, 0.923405, 2.32425", \
                        "0.191629, 0.214049, 0.258401, 0.363407, 0.628903, 0.92007, 2.32089" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.1957, 0.2753, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00273303, 0.00848063, 0.0263155, 0.0816573, 0.143842, 0.446344");
                    values ( \
                        "0.0330072, 0.0477987, 0.0827347, 0.197002, 0.564804, 0.979471, 2.99672", \
                        "0.033259, 0.0481224, 0.0830856, 0.197101, 0.564805, 0.979471, 2.99672", \
                        "0.0357252, 0.0503188, 0.0843285, 0.197343, 0.564808, 0.979471, 2.99672", \
                        "0.0382262, 0.0534315, 0.0875362, 0.198383, 0.564822, 0.979471, 2.99672", \
                        "0.0505985, 0.0662806, 0.101297, 0.205914, 0.566982, 0.980536, 2.99672", \
                        "0.0669327, 0.0817951, 0.118722, 0.220805, 0.571425, 0.983048, 2.99739", \
                        "0.0929334, 0.107993, 0.144981, 0.249753, 0.59131, 0.996912, 3" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1392, 0.1957, 0.2753, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00273303, 0.00848063, 0.0263155, 0.0816573, 0.143842, 0.446344");
                    values ( \
                        "0.149022, 0.163876, 0.193676, 0.263399, 0.447739, 0.650072, 1.63191", \
                        "0.179012, 0.193752, 0.223285, 0.292862, 0.477311, 0.679703, 1.66161", \
                        "0.19943, 0.21401, 0.243304, 0.312758, 0.497231, 0.699648, 1.68159", \
                        "0.226018, 0.240998, 0.270403, 0.339855, 0.524261, 0.726658, 1.7086", \
                        "0.344247, 0.361334, 0.394128, 0.468572, 0.65608, 0.858291, 1.83969", \
                        "0.485589, 0.504676, 0.541262, 0.621225, 0.811274, 1.01402, 1.99583", \
                        "0.716283, 0.738168, 0.780583, 0.871951, 1.07476, 1.28015, 2.26239" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.1957, 0.2753, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00273303, 0.00848063, 0.0263155, 0.0816573, 0.143842, 0.446344");
                    values ( \
                        "0.0334122, 0.0444666, 0.0690767, 0.139158, 0.366018, 0.628386, 1.91231", \
                        "0.033458, 0.044587, 0.0692762, 0.139283, 0.36603, 0.628388, 1.91231", \
                        "0.0339569, 0.0451005, 0.0697715, 0.139549, 0.366073, 0.628395, 1.91231", \
                        "0.0377509, 0.0483003, 0.0719227, 0.140506, 0.366223, 0.62842, 1.91231", \
                        "0.0527089, 0.0640512, 0.0875768, 0.153375, 0.37148, 0.630433, 1.91231", \
                        "0.0694818, 0.0817837, 0.105988, 0.169113, 0.378543, 0.63518, 1.91353", \
                        "0.0970601, 0.110916, 0.138172, 0.202727, 0.401791, 0.648387, 1.91722" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.1957, 0.2753, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00273303, 0.00848063, 0.0263155, 0.0816573, 0.143842, 0.446344");
                    values ( \
                        "0.0539124, 0.0540286, 0.0553315, 0.0584095, 0.0609968, 0.0616947, 0.0622206", \
                        "0.0544968, 0.0543081, 0.0549087, 0.057261, 0.0600926, 0.0610116, 0.0618245", \
                        "0.0566751, 0.0561191, 0.0561614, 0.0578847, 0.0606173, 0.0616254, 0.0625835", \
                        "0.0601953, 0.059226, 0.0586968, 0.0596865, 0.0621617, 0.0632292, 0.0643325", \
                        "0.0872658, 0.0843486, 0.0816123, 0.0794964, 0.079754, 0.0805509, 0.0818885", \
                        "0.13371, 0.128612, 0.123321, 0.11812, 0.115143, 0.114934, 0.115681", \
                        "0.227092, 0.219932, 0.210282, 0.20056, 0.192446, 0.190075, 0.188577" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.1957, 0.2753, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00273303, 0.00848063, 0.0263155, 0.0816573, 0.143842, 0.446344");
                    values ( \
                        "0.102313, 0.101115, 0.101507, 0.103463, 0.105015, 0.10543, 0.10583", \
                        "0.102363, 0.100982, 0.101003, 0.102783, 0.1046, 0.105135, 0.105671", \
                        "0.104269, 0.102654, 0.102275, 0.103715, 0.10557, 0.106165, 0.10678", \
                        "0.108493, 0.106402, 0.105288, 0.10604, 0.107713, 0.108327, 0.108991", \
                        "0.137241, 0.133192, 0.128842, 0.126558, 0.126734, 0.127191, 0.127894", \
                        "0.182969, 0.177664, 0.170222, 0.164303, 0.161841, 0.161646, 0.161938", \
                        "0.275325, 0.268845, 0.257712, 0.245434, 0.237958, 0.236069, 0.234721" \
                    );
                }
            }
        }
    }

    cell (elkora__nand2_1) {
        area : 9.768;
        cell_leakage_power : 0.00576911;
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A&!B";
            value : 0.0015815;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A&B";
            value : 0.00959445;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A&!B";
            value : 0.0118379;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A&B";
            value : 6.26041e-05;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00425203;
            rise_capacitance : 0.0042613;
            fall_capacitance : 0.00424276;
            max_transition : 3;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00457721;
            rise_capacitance : 0.00457724;
            fall_capacitance : 0.00457718;
            max_transition : 3;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.200895;
            max_transition : 3;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0604062, 0.0673484, 0.104107, 0.134051, 0.263057, 0.611442, 1.55665", \
                        "0.0870482, 0.0957681, 0.134363, 0.163999, 0.292754, 0.641156, 1.58641", \
                        "0.114173, 0.125259, 0.176582, 0.211491, 0.339987, 0.687416, 1.63224", \
                        "0.185709, 0.201901, 0.275423, 0.326299, 0.504671, 0.860274, 1.80055", \
                        "0.268921, 0.290346, 0.387144, 0.453061, 0.679621, 1.12624, 2.06432", \
                        "0.328329, 0.353009, 0.464495, 0.540257, 0.797614, 1.30533, 2.28555", \
                        "0.405043, 0.433451, 0.561915, 0.649171, 0.943987, 1.51611, 2.60111" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.043703, 0.0528437, 0.103363, 0.145511, 0.329499, 0.829236, 2.18652", \
                        "0.0636935, 0.0699528, 0.1102, 0.148013, 0.329499, 0.829236, 2.18652", \
                        "0.0862552, 0.0960548, 0.139839, 0.171849, 0.333319, 0.829236, 2.18652", \
                        "0.152917, 0.166578, 0.227446, 0.270696, 0.423327, 0.848461, 2.18652", \
                        "0.236973, 0.256084, 0.336284, 0.388831, 0.577336, 0.977827, 2.19545", \
                        "0.298174, 0.321061, 0.4161, 0.476636, 0.683739, 1.11381, 2.25307", \
                        "0.377775, 0.405222, 0.51872, 0.590077, 0.822006, 1.30019, 2.38695" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0666904, 0.0765788, 0.128336, 0.169973, 0.348052, 0.827622, 2.12818", \
                        "0.0736466, 0.085071, 0.139183, 0.180781, 0.35959, 0.840008, 2.14104", \
                        "0.0789418, 0.0924007, 0.154681, 0.199999, 0.379027, 0.859142, 2.16023", \
                        "0.0826822, 0.101919, 0.186801, 0.244381, 0.452444, 0.935617, 2.2327", \
                        "0.0691825, 0.0941798, 0.204075, 0.27767, 0.528679, 1.06028, 2.3516", \
                        "0.0504119, 0.0790235, 0.204879, 0.28892, 0.572346, 1.145, 2.45464", \
                        "0.0179294, 0.0506968, 0.195113, 0.291447, 0.61431, 1.24301, 2.60515" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0436939, 0.0556427, 0.121797, 0.177029, 0.418068, 1.07283, 2.85144", \
                        "0.0584015, 0.068443, 0.126103, 0.178469, 0.418068, 1.07283, 2.85144", \
                        "0.0794021, 0.0899403, 0.147161, 0.193576, 0.420277, 1.07283, 2.85144", \
                        "0.149039, 0.161843, 0.2234, 0.271628, 0.476851, 1.08294, 2.85144", \
                        "0.233327, 0.250618, 0.32932, 0.383944, 0.596701, 1.15811, 2.85582", \
                        "0.293813, 0.314056, 0.40567, 0.46784, 0.691566, 1.25187, 2.88485", \
                        "0.371857, 0.395553, 0.502918, 0.575025, 0.821414, 1.39168, 2.95778" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0548889, 0.0551353, 0.0559322, 0.0562564, 0.0567968, 0.057151, 0.057382", \
                        "0.0560703, 0.0559999, 0.0560263, 0.0561647, 0.0565955, 0.0570025, 0.0572863", \
                        "0.0609675, 0.060514, 0.0590788, 0.0585229, 0.0577439, 0.0574711, 0.0574579", \
                        "0.0842322, 0.0830965, 0.0783382, 0.0756073, 0.0692246, 0.063685, 0.0603025", \
                        "0.122971, 0.121409, 0.114277, 0.109603, 0.0963638, 0.0814027, 0.0697108", \
                        "0.155514, 0.153751, 0.145488, 0.13985, 0.122556, 0.100368, 0.0808351", \
                        "0.201695, 0.199736, 0.190374, 0.183799, 0.162361, 0.131233, 0.100358" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "-0.00995453, -0.00936716, -0.00755167, -0.00687164, -0.00586547, -0.00536514, -0.00516154", \
                        "-0.0101561, -0.00994723, -0.00885114, -0.00818949, -0.00677713, -0.00580705, -0.00534321", \
                        "-0.00642251, -0.00668377, -0.00716963, -0.00715072, -0.006612, -0.00586628, -0.00539251", \
                        "0.0156342, 0.0143334, 0.00952464, 0.00714986, 0.00228524, -0.00137015, -0.00341928", \
                        "0.0539187, 0.0519677, 0.0436821, 0.0387403, 0.0263907, 0.0139384, 0.00460216", \
                        "0.0862484, 0.0839922, 0.0740467, 0.0677318, 0.050419, 0.0309085, 0.0145058", \
                        "0.13221, 0.129656, 0.118085, 0.11042, 0.0876179, 0.0589063, 0.0321419" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0516151, 0.058712, 0.0964182, 0.126818, 0.256546, 0.605291, 1.55064", \
                        "0.0728598, 0.0832226, 0.126011, 0.155945, 0.285606, 0.634749, 1.58038", \
                        "0.0932561, 0.106402, 0.163768, 0.201302, 0.332106, 0.680547, 1.62602", \
                        "0.142546, 0.162806, 0.248411, 0.304222, 0.491699, 0.851971, 1.79359", \
                        "0.193701, 0.221036, 0.336353, 0.410821, 0.654712, 1.11402, 2.05613", \
                        "0.227523, 0.259233, 0.39322, 0.479717, 0.760842, 1.28733, 2.27612", \
                        "0.268837, 0.305544, 0.461115, 0.561652, 0.887582, 1.48828, 2.58949" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0324633, 0.0407818, 0.0912643, 0.133398, 0.317304, 0.816873, 2.17393", \
                        "0.053628, 0.0620992, 0.0994385, 0.136372, 0.317305, 0.816874, 2.17393", \
                        "0.0736782, 0.0843631, 0.13166, 0.162212, 0.321446, 0.816873, 2.17393", \
                        "0.137011, 0.152348, 0.21673, 0.261159, 0.41508, 0.836718, 2.17393", \
                        "0.215726, 0.237329, 0.324768, 0.379777, 0.570963, 0.969234, 2.18309", \
                        "0.272984, 0.298655, 0.40261, 0.467017, 0.678813, 1.10915, 2.24159", \
                        "0.347666, 0.378007, 0.501788, 0.578259, 0.819222, 1.29895, 2.37763" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0612506, 0.0710996, 0.123027, 0.164832, 0.343259, 0.823041, 2.12369", \
                        "0.0757986, 0.0882696, 0.14264, 0.184025, 0.362705, 0.843201, 2.1443", \
                        "0.0875009, 0.102692, 0.171459, 0.218268, 0.395467, 0.875243, 2.17628", \
                        "0.109706, 0.131595, 0.226823, 0.291397, 0.518639, 0.999326, 2.29543", \
                        "0.121751, 0.15043, 0.274079, 0.356106, 0.637167, 1.20202, 2.48626", \
                        "0.123859, 0.156763, 0.298438, 0.392022, 0.70763, 1.34041, 2.64911", \
                        "0.120813, 0.15856, 0.321155, 0.42831, 0.786495, 1.4906, 2.88472" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0435522, 0.0555938, 0.121794, 0.177026, 0.418068, 1.07283, 2.85144", \
                        "0.0633449, 0.0730536, 0.127151, 0.178134, 0.418068, 1.07283, 2.85144", \
                        "0.0817966, 0.0951272, 0.155942, 0.199894, 0.419396, 1.07283, 2.85144", \
                        "0.144709, 0.161968, 0.238613, 0.294473, 0.500307, 1.08275, 2.85144", \
                        "0.224512, 0.247862, 0.345488, 0.41005, 0.649879, 1.1953, 2.85225", \
                        "0.282637, 0.31006, 0.423773, 0.496934, 0.754404, 1.32263, 2.88895", \
                        "0.358369, 0.390545, 0.523973, 0.608738, 0.891244, 1.50478, 2.99996" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "0.0440022, 0.0445783, 0.0465513, 0.047355, 0.0486029, 0.0492475, 0.0495148", \
                        "0.0454324, 0.0454452, 0.0460425, 0.0465756, 0.0478934, 0.0488977, 0.0493993", \
                        "0.0502844, 0.0498256, 0.0486524, 0.048375, 0.0484544, 0.0490033, 0.0494224", \
                        "0.0722462, 0.0710014, 0.0662375, 0.0637438, 0.0583247, 0.0540919, 0.0516927", \
                        "0.108313, 0.106571, 0.0991107, 0.0945648, 0.0826754, 0.0699319, 0.0601374", \
                        "0.138531, 0.136548, 0.127777, 0.122136, 0.106178, 0.087016, 0.0702981", \
                        "0.181369, 0.179146, 0.169088, 0.16237, 0.141947, 0.114769, 0.0881478" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.7663, 1.5162, 2.1328, 3");
                    index_2 ("0.0005, 0.00135822, 0.00608092, 0.0100223, 0.0272251, 0.0739553, 0.200895");
                    values ( \
                        "-0.010428, -0.00985837, -0.00795272, -0.00718606, -0.006002, -0.00539317, -0.0051416", \
                        "-0.00960793, -0.00954292, -0.00880537, -0.00822626, -0.00684693, -0.00582771, -0.00532415", \
                        "-0.00524609, -0.00564536, -0.00662516, -0.00681577, -0.00655643, -0.0058658, -0.00537441", \
                        "0.0159074, 0.0146023, 0.00982718, 0.00741072, 0.0022576, -0.00159652, -0.0035871", \
                        "0.0515133, 0.0495779, 0.0415704, 0.0368976, 0.0251112, 0.0128009, 0.00373193", \
                        "0.0815212, 0.0792778, 0.0696296, 0.0636484, 0.047478, 0.0286998, 0.0128263", \
                        "0.124163, 0.121614, 0.110336, 0.103027, 0.0817944, 0.0548189, 0.0290942" \
                    );
                }
            }
        }
    }

    cell (elkora__nor2_1) {
        area : 9.768;
        cell_leakage_power : 0.00589582;
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A&!B";
            value : 0.023497;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A&B";
            value : 3.14623e-05;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A&!B";
            value : 4.10338e-05;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A&B";
            value : 1.37848e-05;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00412594;
            rise_capacitance : 0.00411506;
            fall_capacitance : 0.00413682;
            max_transition : 3;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00447424;
            rise_capacitance : 0.00447448;
            fall_capacitance : 0.004474;
            max_transition : 3;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B)";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.135536;
            max_transition : 3;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0931606, 0.117258, 0.16521, 0.211348, 0.3993, 0.873166, 2.07586", \
                        "0.103691, 0.127525, 0.17517, 0.221325, 0.409847, 0.884478, 2.08767", \
                        "0.116555, 0.144573, 0.194363, 0.239954, 0.427869, 0.902883, 2.10667", \
                        "0.164573, 0.197226, 0.255348, 0.307982, 0.503026, 0.972279, 2.17324", \
                        "0.235452, 0.276723, 0.346048, 0.404587, 0.61765, 1.09436, 2.28399", \
                        "0.356415, 0.410623, 0.500762, 0.574779, 0.821195, 1.34111, 2.52605", \
                        "0.446637, 0.508891, 0.612544, 0.697358, 0.974228, 1.52345, 2.73864" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0681444, 0.0999898, 0.165513, 0.229741, 0.495502, 1.17132, 2.89046", \
                        "0.0713483, 0.101025, 0.165647, 0.229764, 0.495503, 1.17133, 2.89046", \
                        "0.0894755, 0.114966, 0.173218, 0.233301, 0.495506, 1.17133, 2.89046", \
                        "0.134753, 0.162455, 0.221214, 0.278158, 0.515807, 1.17137, 2.89046", \
                        "0.201163, 0.229078, 0.285925, 0.343108, 0.579243, 1.19893, 2.89046", \
                        "0.313168, 0.347189, 0.412115, 0.470984, 0.707976, 1.30644, 2.92007", \
                        "0.395375, 0.433391, 0.50625, 0.571082, 0.81181, 1.4169, 2.98233" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0584441, 0.0702326, 0.092971, 0.114444, 0.200839, 0.417193, 0.965187", \
                        "0.0707738, 0.0831693, 0.1056, 0.127058, 0.213493, 0.4299, 0.977925", \
                        "0.0839037, 0.100589, 0.129393, 0.153365, 0.239707, 0.455817, 1.0037", \
                        "0.0966562, 0.121674, 0.165296, 0.202116, 0.324917, 0.553121, 1.09874", \
                        "0.0890583, 0.121627, 0.178858, 0.227364, 0.388575, 0.688437, 1.24817", \
                        "0.047534, 0.0896485, 0.164031, 0.227472, 0.439849, 0.832817, 1.54113", \
                        "0.00290121, 0.0507511, 0.135377, 0.207674, 0.450673, 0.901531, 1.7154" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0396482, 0.0532372, 0.0810725, 0.107961, 0.218767, 0.500431, 1.21701", \
                        "0.0485896, 0.0595465, 0.0837317, 0.108811, 0.218779, 0.500431, 1.21701", \
                        "0.069867, 0.0826341, 0.104385, 0.124926, 0.222131, 0.500431, 1.21701", \
                        "0.129562, 0.148241, 0.179501, 0.206043, 0.296955, 0.524332, 1.21701", \
                        "0.20532, 0.231345, 0.273087, 0.306748, 0.419628, 0.642125, 1.24468", \
                        "0.334613, 0.372557, 0.432153, 0.478603, 0.623016, 0.897506, 1.44663", \
                        "0.431208, 0.47739, 0.549644, 0.605477, 0.77456, 1.07835, 1.67117" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0573398, 0.0579312, 0.0587, 0.0591515, 0.0599559, 0.060449, 0.0606512", \
                        "0.0567049, 0.0571343, 0.0577938, 0.0582608, 0.0592996, 0.0600959, 0.0604961", \
                        "0.0573243, 0.0573861, 0.057609, 0.057849, 0.058658, 0.0596075, 0.060242", \
                        "0.0692544, 0.0679108, 0.0661447, 0.0650476, 0.0628639, 0.0614093, 0.060869", \
                        "0.094041, 0.0915797, 0.0878089, 0.0850971, 0.0783867, 0.0713654, 0.0660664", \
                        "0.146024, 0.14252, 0.136689, 0.13211, 0.119272, 0.102682, 0.0860017", \
                        "0.189545, 0.185537, 0.178677, 0.173104, 0.156661, 0.133841, 0.10828" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "-0.00309569, -0.00289821, -0.00265683, -0.00252003, -0.0022794, -0.0021118, -0.0019954", \
                        "-0.00347889, -0.00332422, -0.00309082, -0.0029378, -0.00263064, -0.00240063, -0.00224963", \
                        "-0.00207688, -0.00223578, -0.00237198, -0.00241278, -0.0024152, -0.00236192, -0.00229845", \
                        "0.0101975, 0.00891815, 0.0070376, 0.00577542, 0.00303316, 0.000696292, -0.000833998", \
                        "0.03425, 0.0320023, 0.0282927, 0.0254604, 0.0181503, 0.0105339, 0.00461019", \
                        "0.0856207, 0.0824267, 0.0767744, 0.0720924, 0.0581535, 0.0399325, 0.0229291", \
                        "0.128941, 0.12531, 0.118727, 0.113113, 0.0954537, 0.0698576, 0.043139" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0733416, 0.0978854, 0.146889, 0.193778, 0.383192, 0.858002, 2.06116", \
                        "0.0888468, 0.111715, 0.159063, 0.205364, 0.394749, 0.870356, 2.07415", \
                        "0.112884, 0.141871, 0.18995, 0.234667, 0.421553, 0.8966, 2.10074", \
                        "0.184292, 0.221396, 0.286811, 0.34339, 0.535658, 1.00202, 2.20166", \
                        "0.279661, 0.326839, 0.405649, 0.472453, 0.706955, 1.17947, 2.36609", \
                        "0.446648, 0.508794, 0.610961, 0.694536, 0.974661, 1.53811, 2.71363", \
                        "0.574445, 0.645915, 0.763326, 0.858876, 1.17118, 1.78958, 3.01231" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0674973, 0.0997607, 0.165481, 0.229735, 0.495503, 1.17133, 2.89046", \
                        "0.0738235, 0.101569, 0.165421, 0.229728, 0.495502, 1.17133, 2.89046", \
                        "0.0961027, 0.119898, 0.174792, 0.233036, 0.495502, 1.17132, 2.89046", \
                        "0.125143, 0.162983, 0.233229, 0.290358, 0.518455, 1.17133, 2.89046", \
                        "0.178385, 0.218257, 0.292025, 0.360457, 0.603727, 1.20019, 2.89046", \
                        "0.272633, 0.32296, 0.407178, 0.479663, 0.75581, 1.35245, 2.91462", \
                        "0.342686, 0.400394, 0.495802, 0.574781, 0.860972, 1.49701, 3" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0468953, 0.0582912, 0.0806638, 0.101932, 0.187852, 0.403749, 0.951417", \
                        "0.0543397, 0.0693896, 0.0932508, 0.114469, 0.200576, 0.416747, 0.964584", \
                        "0.0580403, 0.078387, 0.111748, 0.138446, 0.226481, 0.442573, 0.990456", \
                        "0.0462245, 0.0781343, 0.130073, 0.17182, 0.304589, 0.538981, 1.08513", \
                        "0.00736939, 0.0502797, 0.120276, 0.176656, 0.354429, 0.66819, 1.23366", \
                        "-0.0906177, -0.0333572, 0.0602989, 0.136011, 0.376016, 0.795508, 1.52172", \
                        "-0.179802, -0.113815, -0.00572394, 0.0817703, 0.359977, 0.847337, 1.68814" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.0246174, 0.0365082, 0.0637729, 0.090509, 0.201212, 0.482844, 1.19933", \
                        "0.0357074, 0.0460684, 0.0678897, 0.0919139, 0.201212, 0.482845, 1.19933", \
                        "0.0520047, 0.066643, 0.09102, 0.110646, 0.205184, 0.482845, 1.19933", \
                        "0.101458, 0.123863, 0.159036, 0.187797, 0.283456, 0.508012, 1.19933", \
                        "0.164069, 0.19602, 0.244678, 0.282278, 0.402333, 0.629258, 1.22784", \
                        "0.269485, 0.315688, 0.385751, 0.43894, 0.598121, 0.883533, 1.43352", \
                        "0.347379, 0.402816, 0.487318, 0.55138, 0.740364, 1.06175, 1.66187" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "0.040552, 0.0413468, 0.04253, 0.0432722, 0.044638, 0.0454901, 0.0458672", \
                        "0.0411427, 0.0413547, 0.0419323, 0.0424631, 0.0438424, 0.0450149, 0.0456461", \
                        "0.0439632, 0.0435766, 0.0432368, 0.0431798, 0.0436361, 0.0446222, 0.0453986", \
                        "0.0572263, 0.0558238, 0.0538453, 0.0524888, 0.0494418, 0.04715, 0.0462566", \
                        "0.0796956, 0.0773441, 0.0738813, 0.0713842, 0.0648023, 0.0572777, 0.0514507", \
                        "0.126097, 0.122676, 0.117236, 0.113134, 0.101824, 0.0864661, 0.0701683", \
                        "0.164872, 0.160917, 0.154404, 0.149318, 0.134927, 0.114618, 0.0906085" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.5448, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00202881, 0.00516125, 0.00823212, 0.0209424, 0.053277, 0.135536");
                    values ( \
                        "-0.00840047, -0.00737658, -0.00610497, -0.00542725, -0.00433044, -0.00372427, -0.00344942", \
                        "-0.00834804, -0.00766659, -0.00660865, -0.00592763, -0.00462065, -0.0037648, -0.00333963", \
                        "-0.00657752, -0.00650562, -0.0061056, -0.00570726, -0.00467282, -0.00379595, -0.00329789", \
                        "0.00560026, 0.00417189, 0.00234089, 0.00130911, -0.000422124, -0.00149663, -0.00213913", \
                        "0.0278784, 0.0254009, 0.0215696, 0.0188265, 0.0125297, 0.00683142, 0.0025533", \
                        "0.074307, 0.0708272, 0.0649977, 0.0603668, 0.0473549, 0.0321506, 0.0186669", \
                        "0.113149, 0.10919, 0.102389, 0.0968163, 0.0800929, 0.0578947, 0.036379" \
                    );
                }
            }
        }
    }
}
