library (elkora__ss_100C_3v00) {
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
    nom_voltage : 3;
    nom_temperature : 100;
    operating_conditions (ss_100C_3v00) {
        process : 1;
        voltage : 3;
        temperature : 100;
        tree_type : balanced_tree;
    }
    default_operating_conditions : ss_100C_3v00;
    voltage_map (VPWR, 3);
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
        cell_leakage_power : -4.68375e-08;
        leakage_power () {
            related_pg_pin : VPWR;
            value : -4.68375e-08;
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
        cell_leakage_power : 0.080136;
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A";
            value : 0.158101;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A";
            value : 0.00217098;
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
            capacitance : 0.00431005;
            rise_capacitance : 0.00431027;
            fall_capacitance : 0.00430983;
            max_transition : 3;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.19739;
            max_transition : 3;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00222874, 0.00993453, 0.0163497, 0.0442829, 0.0728784, 0.19739");
                    values ( \
                        "0.0566587, 0.0756859, 0.156092, 0.221178, 0.501543, 0.787607, 2.03205", \
                        "0.0723385, 0.0923584, 0.171912, 0.237132, 0.517974, 0.804232, 2.0489", \
                        "0.090847, 0.119401, 0.205629, 0.270382, 0.551112, 0.837491, 2.08239", \
                        "0.118432, 0.154925, 0.2701, 0.339714, 0.618529, 0.904485, 2.1491", \
                        "0.16081, 0.208339, 0.357781, 0.452954, 0.756346, 1.04034, 2.28256", \
                        "0.225826, 0.289068, 0.483849, 0.6068, 1.0101, 1.31663, 2.55125", \
                        "0.328696, 0.41292, 0.672028, 0.832856, 1.3576, 1.77366, 3.09504" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00222874, 0.00993453, 0.0163497, 0.0442829, 0.0728784, 0.19739");
                    values ( \
                        "0.0365603, 0.0615983, 0.173283, 0.266255, 0.671066, 1.08547, 2.88991", \
                        "0.048153, 0.0667815, 0.173283, 0.266254, 0.671066, 1.08547, 2.88991", \
                        "0.0685407, 0.0918166, 0.179754, 0.266683, 0.671066, 1.08547, 2.88991", \
                        "0.0935363, 0.124273, 0.2189, 0.292467, 0.671066, 1.08547, 2.88991", \
                        "0.138184, 0.175357, 0.299309, 0.378398, 0.704987, 1.08964, 2.88991", \
                        "0.214027, 0.26312, 0.416113, 0.51815, 0.856054, 1.18845, 2.88991", \
                        "0.342543, 0.409558, 0.609802, 0.734813, 1.16711, 1.51281, 2.99996" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00222874, 0.00993453, 0.0163497, 0.0442829, 0.0728784, 0.19739");
                    values ( \
                        "0.0530528, 0.0702283, 0.141846, 0.199668, 0.448766, 0.702969, 1.80888", \
                        "0.0639851, 0.0840427, 0.155394, 0.213434, 0.463011, 0.717383, 1.82349", \
                        "0.0743444, 0.101695, 0.184229, 0.242032, 0.491706, 0.746207, 1.85251", \
                        "0.0850906, 0.120625, 0.232157, 0.300624, 0.55003, 0.804228, 1.91031", \
                        "0.0930054, 0.140011, 0.285817, 0.378042, 0.669526, 0.921948, 2.02594", \
                        "0.0901557, 0.152562, 0.34519, 0.465398, 0.857216, 1.15801, 2.25894", \
                        "0.0598573, 0.142548, 0.398513, 0.557779, 1.07078, 1.47454, 2.73185" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00222874, 0.00993453, 0.0163497, 0.0442829, 0.0728784, 0.19739");
                    values ( \
                        "0.0296173, 0.0499028, 0.142032, 0.218749, 0.552804, 0.894784, 2.38386", \
                        "0.0414806, 0.0562142, 0.142029, 0.218746, 0.552804, 0.894784, 2.38386", \
                        "0.0594104, 0.0798409, 0.151721, 0.22106, 0.552804, 0.894784, 2.38386", \
                        "0.087639, 0.113853, 0.197233, 0.253799, 0.554146, 0.894784, 2.38386", \
                        "0.135685, 0.169891, 0.277026, 0.346186, 0.604503, 0.908587, 2.38386", \
                        "0.215328, 0.262991, 0.401968, 0.489871, 0.783906, 1.03922, 2.38696", \
                        "0.348837, 0.416119, 0.608813, 0.722741, 1.09807, 1.40166, 2.56519" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00222874, 0.00993453, 0.0163497, 0.0442829, 0.0728784, 0.19739");
                    values ( \
                        "0.0313792, 0.0322288, 0.0338476, 0.0343086, 0.0348965, 0.0350538, 0.0351857", \
                        "0.0315178, 0.0319032, 0.0332134, 0.0337602, 0.0346025, 0.0348588, 0.0351077", \
                        "0.0330787, 0.0328818, 0.0331333, 0.0334875, 0.0343145, 0.0346398, 0.0350087", \
                        "0.0374002, 0.0365355, 0.0350506, 0.0347115, 0.0346264, 0.0347658, 0.0350207", \
                        "0.0472851, 0.0456015, 0.0417324, 0.0401387, 0.0374704, 0.0366347, 0.0357616", \
                        "0.0682535, 0.065648, 0.0586151, 0.0551671, 0.0476643, 0.0442906, 0.0394575", \
                        "0.111131, 0.107581, 0.0967611, 0.0907355, 0.0756781, 0.0674804, 0.0528943" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.0989, 0.1957, 0.3873, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00222874, 0.00993453, 0.0163497, 0.0442829, 0.0728784, 0.19739");
                    values ( \
                        "-0.00852216, -0.00756103, -0.00591932, -0.00548277, -0.00494728, -0.00480521, -0.00466276", \
                        "-0.00882801, -0.00819487, -0.00658923, -0.00601995, -0.00521503, -0.00498096, -0.00473296", \
                        "-0.00775931, -0.00771723, -0.0069091, -0.00641204, -0.00549849, -0.00518272, -0.004821", \
                        "-0.0038077, -0.00455996, -0.00552244, -0.00559129, -0.00530501, -0.00510198, -0.00480911", \
                        "0.00586701, 0.00416162, 0.000459315, -0.000897274, -0.00292018, -0.00351293, -0.00414994", \
                        "0.026745, 0.0240484, 0.0167208, 0.013256, 0.00626083, 0.00331475, -0.000831236", \
                        "0.0695886, 0.0659187, 0.0545547, 0.0481586, 0.0327211, 0.0248209, 0.0114063" \
                    );
                }
            }
        }
    }

    cell (elkora__buf_2) {
        area : 13.6752;
        cell_leakage_power : 0.239254;
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A";
            value : 0.162275;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A";
            value : 0.316234;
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
            capacitance : 0.00413668;
            rise_capacitance : 0.0041369;
            fall_capacitance : 0.00413647;
            max_transition : 3;
        }
        pin (X) {
            direction : output;
            function : "A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.326149;
            max_transition : 3;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1957, 0.2753, 0.5448, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00433629, 0.0127701, 0.0219144, 0.0645364, 0.110749, 0.326149");
                    values ( \
                        "0.170083, 0.20602, 0.26768, 0.328078, 0.598096, 0.887897, 2.23533", \
                        "0.21264, 0.247969, 0.30883, 0.368953, 0.63919, 0.929247, 2.27702", \
                        "0.233484, 0.269301, 0.329982, 0.389892, 0.659964, 0.950091, 2.29801", \
                        "0.277856, 0.316624, 0.380269, 0.440905, 0.710578, 1.00057, 2.34861", \
                        "0.301673, 0.341892, 0.407491, 0.468552, 0.738753, 1.02845, 2.37633", \
                        "0.348573, 0.392446, 0.464329, 0.528053, 0.797815, 1.08771, 2.43529", \
                        "0.376338, 0.425503, 0.506269, 0.577104, 0.855078, 1.14541, 2.49305" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1957, 0.2753, 0.5448, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00433629, 0.0127701, 0.0219144, 0.0645364, 0.110749, 0.326149");
                    values ( \
                        "0.0467977, 0.0806418, 0.151426, 0.231296, 0.616019, 1.03634, 2.99618", \
                        "0.0471807, 0.0812102, 0.151855, 0.231521, 0.616028, 1.03634, 2.99618", \
                        "0.050602, 0.0837807, 0.152959, 0.232032, 0.616051, 1.03634, 2.99618", \
                        "0.0590109, 0.0943914, 0.161821, 0.237923, 0.61689, 1.03638, 2.99618", \
                        "0.0646054, 0.100922, 0.167676, 0.242317, 0.618679, 1.0372, 2.99618", \
                        "0.0819552, 0.119459, 0.187228, 0.257836, 0.623652, 1.04042, 2.99679", \
                        "0.110654, 0.1483, 0.22111, 0.29144, 0.641789, 1.05041, 3" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1957, 0.2753, 0.5448, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00433629, 0.0127701, 0.0219144, 0.0645364, 0.110749, 0.326149");
                    values ( \
                        "0.201997, 0.235411, 0.289714, 0.338192, 0.535861, 0.742244, 1.69954", \
                        "0.250989, 0.284045, 0.337958, 0.386386, 0.584224, 0.790707, 1.74812", \
                        "0.279787, 0.312492, 0.366158, 0.414549, 0.612456, 0.818988, 1.77648", \
                        "0.359715, 0.394414, 0.450415, 0.500045, 0.698507, 0.904946, 1.86237", \
                        "0.410687, 0.44709, 0.504855, 0.555892, 0.757186, 0.963528, 1.92068", \
                        "0.551557, 0.591988, 0.654435, 0.70844, 0.91436, 1.12246, 2.08002", \
                        "0.77313, 0.819313, 0.890129, 0.949991, 1.1664, 1.37591, 2.33529" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1957, 0.2753, 0.5448, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00433629, 0.0127701, 0.0219144, 0.0645364, 0.110749, 0.326149");
                    values ( \
                        "0.0463241, 0.0723947, 0.121139, 0.171758, 0.415499, 0.688501, 1.97524", \
                        "0.0463908, 0.0726396, 0.121446, 0.171976, 0.415533, 0.688508, 1.97524", \
                        "0.0470365, 0.0733212, 0.122026, 0.172394, 0.415625, 0.688531, 1.97524", \
                        "0.0584714, 0.0837486, 0.131002, 0.179245, 0.417218, 0.688934, 1.97524", \
                        "0.0657213, 0.0910546, 0.138245, 0.186647, 0.421245, 0.690332, 1.97524", \
                        "0.0839189, 0.110405, 0.156938, 0.203703, 0.432247, 0.69824, 1.97657", \
                        "0.113414, 0.142715, 0.19063, 0.236484, 0.453233, 0.710546, 1.98216" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1957, 0.2753, 0.5448, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00433629, 0.0127701, 0.0219144, 0.0645364, 0.110749, 0.326149");
                    values ( \
                        "0.044593, 0.0452884, 0.0471914, 0.0484835, 0.0504852, 0.0510343, 0.0514731", \
                        "0.0443154, 0.0445264, 0.0457505, 0.0468334, 0.0490542, 0.0498133, 0.0505191", \
                        "0.0457029, 0.0454662, 0.0462239, 0.0471097, 0.0492581, 0.0500863, 0.050924", \
                        "0.0518972, 0.0506213, 0.0503181, 0.0506538, 0.052264, 0.0531431, 0.0542329", \
                        "0.0578455, 0.0559087, 0.0549729, 0.0549296, 0.0560289, 0.0568451, 0.0580158", \
                        "0.0803638, 0.0765292, 0.0739764, 0.0729635, 0.0723126, 0.0726878, 0.0737445", \
                        "0.127614, 0.12103, 0.116017, 0.113628, 0.11013, 0.109389, 0.109444" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1957, 0.2753, 0.5448, 0.7663, 1.5162, 3");
                    index_2 ("0.0005, 0.00433629, 0.0127701, 0.0219144, 0.0645364, 0.110749, 0.326149");
                    values ( \
                        "0.0829105, 0.0826311, 0.0840089, 0.0849785, 0.0864654, 0.086884, 0.0873021", \
                        "0.0822507, 0.0816624, 0.0826952, 0.083629, 0.0853398, 0.0858802, 0.0864462", \
                        "0.0834309, 0.082523, 0.0832253, 0.084061, 0.0858086, 0.0864127, 0.0870674", \
                        "0.090809, 0.0884413, 0.0878925, 0.0882069, 0.0895519, 0.0901841, 0.0909613", \
                        "0.0972469, 0.0940368, 0.0927021, 0.0926693, 0.0936213, 0.0942173, 0.0950283", \
                        "0.119761, 0.114743, 0.111381, 0.110369, 0.109938, 0.110257, 0.110987", \
                        "0.166174, 0.159246, 0.152709, 0.150098, 0.146984, 0.146447, 0.146475" \
                    );
                }
            }
        }
    }

    cell (elkora__nand2_1) {
        area : 9.768;
        cell_leakage_power : 0.08129;
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A&!B";
            value : 0.0321111;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A&B";
            value : 0.130791;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A&!B";
            value : 0.1581;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A&B";
            value : 0.0041579;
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
            capacitance : 0.0041662;
            rise_capacitance : 0.0041755;
            fall_capacitance : 0.0041569;
            max_transition : 3;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00449027;
            rise_capacitance : 0.00449033;
            fall_capacitance : 0.0044902;
            max_transition : 3;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.134331;
            max_transition : 3;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0768803, 0.106048, 0.157129, 0.206388, 0.408315, 0.60546, 1.4196", \
                        "0.0834747, 0.112625, 0.163793, 0.213121, 0.415176, 0.612367, 1.42657", \
                        "0.106691, 0.136334, 0.187303, 0.236632, 0.438812, 0.636075, 1.45037", \
                        "0.120884, 0.156063, 0.20725, 0.256426, 0.458462, 0.655705, 1.47", \
                        "0.179694, 0.232926, 0.311527, 0.375239, 0.583229, 0.779458, 1.59247", \
                        "0.283853, 0.363139, 0.478907, 0.574368, 0.887918, 1.12712, 1.94088", \
                        "0.398276, 0.503217, 0.655889, 0.780692, 1.18672, 1.50623, 2.48508" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0596346, 0.0991428, 0.171174, 0.241742, 0.53348, 0.81915, 1.99987", \
                        "0.0597504, 0.0991412, 0.171175, 0.241743, 0.53348, 0.81915, 1.99987", \
                        "0.0731778, 0.105153, 0.171549, 0.241745, 0.53348, 0.819149, 1.99987", \
                        "0.0882398, 0.116688, 0.177412, 0.243006, 0.53348, 0.81915, 1.99987", \
                        "0.144468, 0.189269, 0.254489, 0.306948, 0.550755, 0.820521, 1.99987", \
                        "0.265931, 0.331327, 0.423846, 0.501276, 0.75742, 0.973457, 2.01561", \
                        "0.417469, 0.50931, 0.632127, 0.72927, 1.0528, 1.31259, 2.23513" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0973221, 0.142456, 0.220369, 0.294987, 0.599943, 0.89744, 2.12583", \
                        "0.0998723, 0.145037, 0.22338, 0.298297, 0.603757, 0.90142, 2.13", \
                        "0.109575, 0.154902, 0.233313, 0.308637, 0.615164, 0.913267, 2.14241", \
                        "0.114137, 0.164106, 0.24222, 0.317494, 0.62433, 0.922649, 2.15212", \
                        "0.134067, 0.197801, 0.293735, 0.377031, 0.685418, 0.983234, 2.21254", \
                        "0.156785, 0.248452, 0.378753, 0.485663, 0.85419, 1.16949, 2.39112", \
                        "0.156676, 0.276966, 0.446674, 0.583621, 1.0298, 1.3942, 2.68354" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0664726, 0.12352, 0.227432, 0.329167, 0.749728, 1.16158, 2.86419", \
                        "0.0665631, 0.123524, 0.227432, 0.329166, 0.749728, 1.16158, 2.86419", \
                        "0.0748128, 0.126149, 0.227451, 0.329167, 0.749728, 1.16158, 2.86419", \
                        "0.0861249, 0.133366, 0.229858, 0.329216, 0.749728, 1.16158, 2.86419", \
                        "0.136995, 0.188618, 0.279593, 0.365237, 0.75646, 1.16159, 2.86419", \
                        "0.259899, 0.323611, 0.422884, 0.514862, 0.878371, 1.23844, 2.86757", \
                        "0.407414, 0.493254, 0.618358, 0.72262, 1.10707, 1.46579, 2.97127" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0455335, 0.046044, 0.0464489, 0.0466384, 0.0469445, 0.0470656, 0.0472669", \
                        "0.0452596, 0.0457791, 0.0462395, 0.0464674, 0.0468425, 0.0469876, 0.0472159", \
                        "0.0452521, 0.0455532, 0.0459568, 0.0462025, 0.0466625, 0.0468466, 0.0471319", \
                        "0.0457885, 0.0458313, 0.0460522, 0.0462351, 0.0466415, 0.0468226, 0.0471109", \
                        "0.0523135, 0.0510498, 0.0498034, 0.0491568, 0.0481655, 0.0478635, 0.0475639", \
                        "0.0763479, 0.0733397, 0.0693378, 0.0665387, 0.0601894, 0.0571934, 0.0525377", \
                        "0.115694, 0.111553, 0.105489, 0.100742, 0.0878342, 0.0805062, 0.0670246" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "-0.00684309, -0.00563189, -0.00473411, -0.00436137, -0.00386723, -0.00372592, -0.00357409", \
                        "-0.00741285, -0.00618509, -0.00514662, -0.00467778, -0.00402311, -0.00382969, -0.00361771", \
                        "-0.0080926, -0.00714603, -0.00607092, -0.00546967, -0.00447516, -0.00414248, -0.00375413", \
                        "-0.00798293, -0.0073219, -0.00640981, -0.00582482, -0.00473542, -0.00433503, -0.00384501", \
                        "-0.00284951, -0.00372797, -0.00433631, -0.00451931, -0.00445061, -0.00426465, -0.00388687", \
                        "0.0204752, 0.017108, 0.0131424, 0.0106402, 0.00545915, 0.00318718, -0.000135271", \
                        "0.059551, 0.0546016, 0.0478603, 0.0429375, 0.0307997, 0.0243565, 0.0127967" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.065053, 0.0952646, 0.147248, 0.196869, 0.399221, 0.596466, 1.4107", \
                        "0.0718216, 0.101639, 0.153673, 0.20342, 0.406041, 0.603386, 1.41774", \
                        "0.0911746, 0.125067, 0.176566, 0.226339, 0.429354, 0.626911, 1.44156", \
                        "0.101474, 0.142336, 0.196192, 0.245765, 0.448726, 0.646343, 1.46111", \
                        "0.143617, 0.205675, 0.291777, 0.359557, 0.572161, 0.769002, 1.58302", \
                        "0.207365, 0.303812, 0.435086, 0.53885, 0.867079, 1.1121, 1.92989", \
                        "0.263369, 0.393508, 0.570672, 0.709993, 1.14495, 1.47611, 2.47102" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0437956, 0.083288, 0.155308, 0.225833, 0.517383, 0.802909, 1.98327", \
                        "0.0450815, 0.0832948, 0.155308, 0.225834, 0.517383, 0.802909, 1.98327", \
                        "0.0628742, 0.0913451, 0.155872, 0.225833, 0.517383, 0.802909, 1.98327", \
                        "0.0753839, 0.104682, 0.162731, 0.227365, 0.517383, 0.802909, 1.98327", \
                        "0.126794, 0.174719, 0.242781, 0.295411, 0.535616, 0.804387, 1.98327", \
                        "0.242095, 0.313942, 0.410403, 0.489395, 0.747905, 0.961282, 1.99943", \
                        "0.384507, 0.485998, 0.61752, 0.718689, 1.0461, 1.30626, 2.22227" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0870166, 0.132603, 0.211144, 0.286094, 0.591538, 0.889181, 2.11773", \
                        "0.0909707, 0.136254, 0.215031, 0.290239, 0.596197, 0.894024, 2.12279", \
                        "0.107262, 0.152187, 0.230419, 0.305807, 0.612634, 0.910886, 2.14022", \
                        "0.115887, 0.167355, 0.244614, 0.319739, 0.626621, 0.925035, 2.15466", \
                        "0.151917, 0.22368, 0.328761, 0.414658, 0.719592, 1.01688, 2.24576", \
                        "0.208689, 0.312291, 0.458189, 0.578286, 0.980377, 1.29546, 2.5116", \
                        "0.256739, 0.393031, 0.582713, 0.735323, 1.23558, 1.63886, 2.94036" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0664452, 0.123518, 0.227431, 0.329166, 0.749728, 1.16158, 2.86419", \
                        "0.0664446, 0.123516, 0.227433, 0.329167, 0.749728, 1.16158, 2.86419", \
                        "0.07855, 0.126711, 0.227432, 0.329166, 0.749727, 1.16158, 2.86419", \
                        "0.0934883, 0.136745, 0.229582, 0.329166, 0.749728, 1.16158, 2.86419", \
                        "0.140128, 0.20301, 0.29677, 0.377324, 0.755142, 1.16158, 2.86419", \
                        "0.253934, 0.335988, 0.455627, 0.560025, 0.922066, 1.26357, 2.8643", \
                        "0.396163, 0.507062, 0.656876, 0.77855, 1.20765, 1.56865, 2.99999" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "0.0365206, 0.037929, 0.0390109, 0.0394668, 0.0400744, 0.0402495, 0.0404357", \
                        "0.0362797, 0.0375438, 0.0386767, 0.0392028, 0.0399514, 0.0401745, 0.0404237", \
                        "0.0363976, 0.0371079, 0.0380629, 0.0386319, 0.0396064, 0.0399435, 0.0403427", \
                        "0.0370027, 0.037308, 0.0379831, 0.0384741, 0.0394504, 0.0398205, 0.0402857", \
                        "0.0434734, 0.0421802, 0.0411204, 0.0406856, 0.0403084, 0.0403214, 0.0404626", \
                        "0.0661568, 0.0628954, 0.0589412, 0.0563623, 0.0508562, 0.0483883, 0.0446895", \
                        "0.102902, 0.0983249, 0.0920679, 0.0874409, 0.075735, 0.0693761, 0.0578113" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.0703, 0.1392, 0.1957, 0.5448, 1.5162, 3");
                    index_2 ("0.0005, 0.00322631, 0.00819546, 0.0130619, 0.0331799, 0.0528821, 0.134331");
                    values ( \
                        "-0.00748725, -0.00614087, -0.0050572, -0.00458579, -0.00394711, -0.00376325, -0.00356492", \
                        "-0.00791322, -0.00664725, -0.00548002, -0.00492443, -0.00412435, -0.00388287, -0.00361593", \
                        "-0.00810415, -0.00732541, -0.00629087, -0.00566778, -0.00458318, -0.00420706, -0.00376056", \
                        "-0.00764468, -0.00725824, -0.00649548, -0.0059398, -0.00482193, -0.00439129, -0.00385051", \
                        "-0.00163571, -0.00280511, -0.0037723, -0.00415712, -0.0043708, -0.00424296, -0.00388521", \
                        "0.0205728, 0.0172705, 0.0134034, 0.0108995, 0.0054915, 0.00308207, -0.000340196", \
                        "0.0570579, 0.0522147, 0.0457863, 0.041165, 0.0296301, 0.0233026, 0.0118338" \
                    );
                }
            }
        }
    }

    cell (elkora__nor2_1) {
        area : 9.768;
        cell_leakage_power : 0.0773282;
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A&!B";
            value : 0.304777;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "!A&B";
            value : 0.00216602;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A&!B";
            value : 0.00175177;
        }
        leakage_power () {
            related_pg_pin : VPWR;
            when : "A&B";
            value : 0.000618068;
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
            capacitance : 0.00404902;
            rise_capacitance : 0.00403443;
            fall_capacitance : 0.0040636;
            max_transition : 3;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0043891;
            rise_capacitance : 0.00438927;
            fall_capacitance : 0.00438893;
            max_transition : 3;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B)";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.0970068;
            max_transition : 3;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.126477, 0.156277, 0.1782, 0.262968, 0.341636, 0.64985, 2.0834", \
                        "0.147174, 0.176619, 0.19838, 0.283288, 0.362409, 0.671968, 2.10707", \
                        "0.165267, 0.200361, 0.224857, 0.310404, 0.389088, 0.698631, 2.13488", \
                        "0.176841, 0.214114, 0.240236, 0.333602, 0.412026, 0.72054, 2.15661", \
                        "0.254224, 0.30137, 0.333133, 0.443953, 0.538507, 0.872189, 2.29656", \
                        "0.358776, 0.419397, 0.459728, 0.59519, 0.704269, 1.07652, 2.53148", \
                        "0.434216, 0.50362, 0.549784, 0.703893, 0.826031, 1.22663, 2.73646" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0955621, 0.13501, 0.164754, 0.282436, 0.393388, 0.832185, 2.88305", \
                        "0.0996454, 0.136452, 0.165465, 0.282489, 0.393395, 0.832186, 2.88305", \
                        "0.12517, 0.156456, 0.181929, 0.289306, 0.39508, 0.832185, 2.88305", \
                        "0.141294, 0.176938, 0.201078, 0.302578, 0.404804, 0.832215, 2.88305", \
                        "0.232252, 0.266787, 0.293286, 0.399884, 0.499211, 0.885267, 2.88305", \
                        "0.353584, 0.392662, 0.421295, 0.530273, 0.631636, 1.0272, 2.91559", \
                        "0.441899, 0.485301, 0.51689, 0.633493, 0.736964, 1.13853, 2.98517" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0772254, 0.0916526, 0.102075, 0.141593, 0.177738, 0.317854, 0.964874", \
                        "0.102541, 0.117523, 0.127703, 0.167161, 0.203393, 0.343709, 0.990924", \
                        "0.126068, 0.146629, 0.160584, 0.207705, 0.244827, 0.384745, 1.03169", \
                        "0.137958, 0.16162, 0.177782, 0.232913, 0.276604, 0.419268, 1.06557", \
                        "0.167445, 0.203245, 0.227798, 0.312179, 0.380062, 0.59593, 1.27888", \
                        "0.167245, 0.214117, 0.246379, 0.357925, 0.447993, 0.733731, 1.60677", \
                        "0.152987, 0.206453, 0.24332, 0.371099, 0.474618, 0.803783, 1.81528" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0562471, 0.0736258, 0.0864706, 0.136634, 0.183678, 0.369607, 1.2392", \
                        "0.0676737, 0.0816123, 0.0925376, 0.138233, 0.183738, 0.369613, 1.2392", \
                        "0.09743, 0.113391, 0.12413, 0.161977, 0.200285, 0.370846, 1.2392", \
                        "0.117991, 0.136176, 0.148469, 0.1903, 0.224884, 0.381479, 1.2392", \
                        "0.223893, 0.251535, 0.269688, 0.330358, 0.379366, 0.538751, 1.26125", \
                        "0.357492, 0.396954, 0.422424, 0.504378, 0.567247, 0.768129, 1.45153", \
                        "0.456037, 0.503829, 0.534559, 0.632362, 0.705876, 0.932005, 1.6691" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0474885, 0.0479426, 0.048187, 0.0487468, 0.0490098, 0.0494031, 0.0496553", \
                        "0.0465983, 0.046934, 0.0471423, 0.0477504, 0.0481263, 0.0488427, 0.0494633", \
                        "0.0467924, 0.0469048, 0.0469938, 0.0473313, 0.0476082, 0.0483251, 0.0492173", \
                        "0.0478226, 0.0477196, 0.0476877, 0.0477156, 0.0478226, 0.0482813, 0.0491212", \
                        "0.061473, 0.0601754, 0.0593941, 0.0572554, 0.0559798, 0.0534318, 0.0508941", \
                        "0.0874974, 0.0853626, 0.083977, 0.0796912, 0.0767443, 0.0697039, 0.0592608", \
                        "0.109679, 0.107142, 0.105459, 0.10006, 0.096164, 0.0862096, 0.0693256" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "-0.0011154, -0.000981721, -0.000909606, -0.000737331, -0.000652039, -0.000503791, -0.000341381", \
                        "-0.00191219, -0.00176907, -0.00167656, -0.00142122, -0.00127221, -0.000997694, -0.000716053", \
                        "-0.0011179, -0.00117258, -0.00118752, -0.00116857, -0.00112233, -0.000979888, -0.000775896", \
                        "0.000338238, 8.89334e-05, -4.37838e-05, -0.000335042, -0.000459114, -0.000613125, -0.000664027", \
                        "0.0143146, 0.0131719, 0.0124337, 0.0102141, 0.0087729, 0.00569178, 0.00204104", \
                        "0.039927, 0.0380994, 0.0368544, 0.0327512, 0.0297382, 0.0221227, 0.0106758", \
                        "0.0619627, 0.059803, 0.0583062, 0.0532146, 0.0493073, 0.0386836, 0.0204845" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0984936, 0.129488, 0.152173, 0.238873, 0.318489, 0.628128, 2.06266", \
                        "0.124461, 0.152872, 0.174431, 0.259543, 0.339131, 0.650014, 2.08661", \
                        "0.156136, 0.192964, 0.217613, 0.300828, 0.378764, 0.6878, 2.12473", \
                        "0.177639, 0.218368, 0.245892, 0.338054, 0.41468, 0.721238, 2.15689", \
                        "0.293271, 0.34736, 0.383728, 0.509796, 0.613724, 0.948462, 2.36578", \
                        "0.441277, 0.511233, 0.55753, 0.712815, 0.838098, 1.25457, 2.70702", \
                        "0.551403, 0.631586, 0.684531, 0.860663, 1.00041, 1.45873, 2.99906" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0949947, 0.13479, 0.164644, 0.282427, 0.393387, 0.832185, 2.88305", \
                        "0.103768, 0.137791, 0.165115, 0.282389, 0.393385, 0.832186, 2.88305", \
                        "0.136867, 0.165284, 0.188797, 0.290321, 0.394409, 0.832186, 2.88305", \
                        "0.146212, 0.19076, 0.212511, 0.307988, 0.405749, 0.832182, 2.88305", \
                        "0.211822, 0.261093, 0.296198, 0.423419, 0.529671, 0.896946, 2.88305", \
                        "0.312895, 0.370555, 0.409533, 0.548489, 0.669496, 1.08622, 2.90871", \
                        "0.388383, 0.453638, 0.497058, 0.646067, 0.772536, 1.22113, 3" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0606995, 0.0747866, 0.0850301, 0.124003, 0.159774, 0.299062, 0.945116", \
                        "0.0796582, 0.0981384, 0.110083, 0.14949, 0.185447, 0.325359, 0.972122", \
                        "0.0896474, 0.114993, 0.131645, 0.18561, 0.226284, 0.366014, 1.01293", \
                        "0.0927346, 0.12216, 0.141466, 0.204731, 0.252981, 0.400183, 1.04669", \
                        "0.0787728, 0.12544, 0.155948, 0.255385, 0.331628, 0.563655, 1.25887", \
                        "0.0225992, 0.0855751, 0.126816, 0.261651, 0.365254, 0.678444, 1.58211", \
                        "-0.0348214, 0.0380899, 0.0858908, 0.242434, 0.363002, 0.728125, 1.78229" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0332872, 0.0499676, 0.0625629, 0.112376, 0.159369, 0.345345, 1.21486", \
                        "0.0507472, 0.063296, 0.0726634, 0.115248, 0.15957, 0.345345, 1.21486", \
                        "0.0738101, 0.0922259, 0.104345, 0.143364, 0.179433, 0.346916, 1.21486", \
                        "0.0908919, 0.111773, 0.125617, 0.171459, 0.206468, 0.358806, 1.21486", \
                        "0.180948, 0.214244, 0.235273, 0.302408, 0.354787, 0.520695, 1.23799", \
                        "0.29374, 0.341742, 0.371833, 0.465281, 0.534311, 0.745704, 1.43254", \
                        "0.376184, 0.433975, 0.470244, 0.582457, 0.664366, 0.906051, 1.65455" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "0.0337314, 0.0344753, 0.0348988, 0.0359056, 0.0363864, 0.0371037, 0.0375773", \
                        "0.0337445, 0.0339554, 0.0341346, 0.0348057, 0.0352944, 0.0363213, 0.0372893", \
                        "0.0356162, 0.0353914, 0.0352974, 0.0352302, 0.0353523, 0.0359774, 0.0370433", \
                        "0.0375578, 0.0371053, 0.0368619, 0.0363282, 0.0361433, 0.0362114, 0.0369952", \
                        "0.0516315, 0.050327, 0.0495373, 0.0472579, 0.0457816, 0.0425361, 0.0390921", \
                        "0.0751419, 0.0730755, 0.0717697, 0.0678322, 0.0651316, 0.0583414, 0.0473658", \
                        "0.0950257, 0.0925503, 0.0909503, 0.0859835, 0.0824945, 0.0734476, 0.0568876" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1392, 0.2753, 0.3873, 1.0779, 2.1328, 3");
                    index_2 ("0.0005, 0.00186607, 0.00289455, 0.00696444, 0.0108029, 0.0259923, 0.0970068");
                    values ( \
                        "-0.0061868, -0.00534812, -0.00489712, -0.00391156, -0.00347226, -0.00285131, -0.00244584", \
                        "-0.00658813, -0.00604306, -0.0056826, -0.00467358, -0.00410205, -0.00311625, -0.00232496", \
                        "-0.00547807, -0.00536254, -0.00522901, -0.00466843, -0.00423861, -0.00330127, -0.00235972", \
                        "-0.00388726, -0.00408025, -0.00412849, -0.00400951, -0.0037896, -0.00313003, -0.00230886", \
                        "0.00971039, 0.00841283, 0.00761856, 0.00543486, 0.00418935, 0.00195068, -0.000185904", \
                        "0.0332832, 0.031254, 0.0299245, 0.0257518, 0.0228613, 0.0161989, 0.00727603", \
                        "0.0532612, 0.0508783, 0.049287, 0.044106, 0.0403079, 0.0306664, 0.0158658" \
                    );
                }
            }
        }
    }
}
