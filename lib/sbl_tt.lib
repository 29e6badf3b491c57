/* written by char/char.tcl from the decks in build/char/tt */
library (sbl_tt) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1uA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1pW" ;
    capacitive_load_unit (1, pf) ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    nom_process : 1 ;
    nom_voltage : 1.8 ;
    nom_temperature : 27 ;
    default_cell_leakage_power : 0 ;
    default_fanout_load : 1 ;
    default_inout_pin_cap : 0 ;
    default_input_pin_cap : 0 ;
    default_output_pin_cap : 0 ;
    default_leakage_power_density : 0 ;
    voltage_map (VPWR, 1.8) ;
    voltage_map (VCC, 0.5) ;
    voltage_map (VGND, 0) ;
    operating_conditions (tt_1p8v_27c) {
        process : 1 ;
        voltage : 1.8 ;
        temperature : 27 ;
    }
    default_operating_conditions : tt_1p8v_27c ;
    lu_table_template (phase_by_load) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.1, 0.2, 0.4, 0.7, 1") ;
        index_2 ("0.002, 0.005, 0.01, 0.02, 0.035") ;
    }
    power_lut_template (energy_by_load) {
        variable_1 : input_transition_time ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.1, 0.2, 0.4, 0.7, 1") ;
        index_2 ("0.002, 0.005, 0.01, 0.02, 0.035") ;
    }
    cell (sbl_buf_x2) {
        area : 12.512 ;
        cell_leakage_power : 3.3566 ;
        pg_pin (VPWR) {
            voltage_name : VPWR ;
            pg_type : primary_power ;
        }
        pg_pin (VCC) {
            voltage_name : VCC ;
            pg_type : primary_power ;
        }
        pg_pin (VGND) {
            voltage_name : VGND ;
            pg_type : primary_ground ;
        }
        leakage_power () {
            when : "A & !A_N & !PC" ;
            value : 3.6065 ;
        }
        leakage_power () {
            when : "!A & A_N & !PC" ;
            value : 3.6065 ;
        }
        leakage_power () {
            when : "!A & !A_N & PC" ;
            value : 2.8568 ;
        }
        ff (IQ, IQN) {
            clocked_on : "PC" ;
            next_state : "A" ;
            clear : "!PC" ;
            preset : "!PC" ;
            clear_preset_var1 : L ;
            clear_preset_var2 : L ;
        }
        pin (A) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0017286 ;
            rise_capacitance : 0.0016772 ;
            fall_capacitance : 0.0017816 ;
            timing () {
                related_pin : "PC" ;
                timing_type : setup_rising ;
                rise_constraint (scalar) {
                    values ("0.18455") ;
                }
                fall_constraint (scalar) {
                    values ("0.18601") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : hold_falling ;
                rise_constraint (scalar) {
                    values ("-0.36676") ;
                }
                fall_constraint (scalar) {
                    values ("-0.36764") ;
                }
            }
        }
        pin (A_N) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0017372 ;
            rise_capacitance : 0.0016916 ;
            fall_capacitance : 0.0017841 ;
            timing () {
                related_pin : "PC" ;
                timing_type : setup_rising ;
                rise_constraint (scalar) {
                    values ("0.18601") ;
                }
                fall_constraint (scalar) {
                    values ("0.18455") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : hold_falling ;
                rise_constraint (scalar) {
                    values ("-0.36764") ;
                }
                fall_constraint (scalar) {
                    values ("-0.36676") ;
                }
            }
        }
        pin (PC) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0048554 ;
            rise_capacitance : 0.0065883 ;
            fall_capacitance : 0.0035783 ;
            clock : true ;
        }
        pin (PC_B) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.00078531 ;
            rise_capacitance : 0.00078542 ;
            fall_capacitance : 0.0007852 ;
        }
        pin (Y) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 0.02547 ;
            function : "IQ" ;
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.051071, 0.06189, 0.080128, 0.11684, 0.17205", \
                            "0.078341, 0.088669, 0.10633, 0.14256, 0.19749", \
                            "0.12527, 0.14004, 0.16007, 0.19513, 0.2491", \
                            "0.20066, 0.22356, 0.25399, 0.30052, 0.35494", \
                            "0.29408, 0.32736, 0.37078, 0.43625, 0.50949", \
                            "0.37526, 0.41785, 0.47308, 0.55486, 0.64581") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.062959, 0.089868, 0.13584, 0.22839, 0.36777", \
                            "0.063756, 0.088353, 0.13343, 0.22599, 0.3651", \
                            "0.078055, 0.096963, 0.13489, 0.22198, 0.36062", \
                            "0.12703, 0.13808, 0.16307, 0.23237, 0.35645", \
                            "0.20993, 0.21661, 0.2348, 0.28023, 0.38099", \
                            "0.30863, 0.30225, 0.31421, 0.35023, 0.42832") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.068747, 0.095407, 0.1426, 0.24006, 0.38859", \
                            "0.092103, 0.11398, 0.15584, 0.24801, 0.393", \
                            "0.1465, 0.16592, 0.19874, 0.27805, 0.41271", \
                            "0.24442, 0.271, 0.30711, 0.37041, 0.4822", \
                            "0.37602, 0.41322, 0.46027, 0.53452, 0.62843", \
                            "0.49627, 0.54407, 0.6018, 0.6899, 0.79402") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.09131, 0.11765, 0.16525, 0.27174, 0.44264", \
                            "0.14044, 0.16077, 0.20159, 0.29397, 0.44661", \
                            "0.25421, 0.26658, 0.29556, 0.37163, 0.50498", \
                            "0.48455, 0.49913, 0.5176, 0.56827, 0.67335", \
                            "0.81791, 0.84129, 0.86787, 0.90561, 0.97828", \
                            "1.1421, 1.1742, 1.2102, 1.2571, 1.3138") ;
                }
            }
            internal_power () {
                related_pin : "PC" ;
                rise_power (energy_by_load) {
                    values ("-0.0052742, -0.0052788, -0.0052821, -0.0052848, -0.0052854", \
                            "-0.0052705, -0.0052752, -0.0052792, -0.0052832, -0.0052843", \
                            "-0.0052617, -0.005268, -0.0052745, -0.0052794, -0.0052824", \
                            "-0.0052548, -0.005258, -0.0052655, -0.005273, -0.0052783", \
                            "-0.0052465, -0.0052531, -0.0052589, -0.0052657, -0.0052723", \
                            "-0.0052422, -0.005247, -0.0052554, -0.0052606, -0.0052681") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0075943, 0.008538, 0.010093, 0.013203, 0.017895", \
                            "0.0074837, 0.0084212, 0.0099544, 0.012996, 0.017603", \
                            "0.007389, 0.0083122, 0.0098363, 0.012842, 0.017334", \
                            "0.0073321, 0.0082306, 0.009726, 0.012714, 0.017177", \
                            "0.0073145, 0.0082014, 0.0096727, 0.012618, 0.017053", \
                            "0.007319, 0.0081972, 0.0096603, 0.01258, 0.016984") ;
                }
            }
        }
        pin (Y_N) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 0.025486 ;
            function : "IQN" ;
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.050957, 0.061883, 0.080225, 0.11701, 0.17222", \
                            "0.078135, 0.088601, 0.10639, 0.14265, 0.19763", \
                            "0.12473, 0.13985, 0.15997, 0.19517, 0.2492", \
                            "0.19951, 0.223, 0.25377, 0.30039, 0.35489", \
                            "0.29223, 0.32631, 0.3703, 0.43606, 0.50922", \
                            "0.37246, 0.41635, 0.47237, 0.55455, 0.64551") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.06111, 0.088314, 0.13425, 0.22702, 0.3663", \
                            "0.061741, 0.086515, 0.13189, 0.22454, 0.36389", \
                            "0.076225, 0.095103, 0.13303, 0.22042, 0.35916", \
                            "0.12524, 0.13644, 0.16124, 0.23087, 0.35475", \
                            "0.20839, 0.21463, 0.23292, 0.27829, 0.37952", \
                            "0.30862, 0.30056, 0.31194, 0.34852, 0.4258") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.066737, 0.093117, 0.14002, 0.2376, 0.38619", \
                            "0.090733, 0.11218, 0.15368, 0.24551, 0.3905", \
                            "0.1451, 0.16482, 0.19727, 0.27597, 0.4102", \
                            "0.24244, 0.26969, 0.30619, 0.36919, 0.48051", \
                            "0.37321, 0.41085, 0.45911, 0.53379, 0.62786", \
                            "0.49238, 0.54149, 0.60035, 0.68948, 0.79411") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.08922, 0.11508, 0.16247, 0.26864, 0.4399", \
                            "0.13913, 0.15903, 0.19931, 0.29129, 0.44377", \
                            "0.25362, 0.26569, 0.29417, 0.36947, 0.50211", \
                            "0.48343, 0.49847, 0.51715, 0.56708, 0.67095", \
                            "0.81593, 0.84005, 0.86727, 0.90538, 0.97788", \
                            "1.1392, 1.1724, 1.2093, 1.2573, 1.314") ;
                }
            }
            internal_power () {
                related_pin : "PC" ;
                rise_power (energy_by_load) {
                    values ("-0.0048899, -0.0048947, -0.0048985, -0.0049014, -0.0049024", \
                            "-0.004885, -0.0048906, -0.0048955, -0.0048993, -0.0049014", \
                            "-0.004874, -0.0048831, -0.0048893, -0.0048954, -0.0048995", \
                            "-0.0048656, -0.004872, -0.0048799, -0.0048879, -0.0048945", \
                            "-0.0048579, -0.0048656, -0.004872, -0.0048794, -0.0048868", \
                            "-0.0048537, -0.00486, -0.0048679, -0.0048744, -0.0048818") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0069515, 0.0078949, 0.0094482, 0.012559, 0.017255", \
                            "0.0068396, 0.0077776, 0.0093115, 0.012353, 0.016959", \
                            "0.0067461, 0.0076667, 0.0091889, 0.012201, 0.016692", \
                            "0.0066907, 0.0075883, 0.009082, 0.012067, 0.016538", \
                            "0.006673, 0.007558, 0.009029, 0.011974, 0.016406", \
                            "0.006677, 0.0075553, 0.0090165, 0.011936, 0.016337") ;
                }
            }
        }
    }
    cell (sbl_buf_x2_pcb) {
        area : 12.512 ;
        cell_leakage_power : 3.3566 ;
        pg_pin (VPWR) {
            voltage_name : VPWR ;
            pg_type : primary_power ;
        }
        pg_pin (VCC) {
            voltage_name : VCC ;
            pg_type : primary_power ;
        }
        pg_pin (VGND) {
            voltage_name : VGND ;
            pg_type : primary_ground ;
        }
        leakage_power () {
            when : "A & !A_N & !PC_B" ;
            value : 3.6065 ;
        }
        leakage_power () {
            when : "!A & A_N & !PC_B" ;
            value : 3.6065 ;
        }
        leakage_power () {
            when : "!A & !A_N & PC_B" ;
            value : 2.8568 ;
        }
        ff (IQ, IQN) {
            clocked_on : "PC_B" ;
            next_state : "A" ;
            clear : "!PC_B" ;
            preset : "!PC_B" ;
            clear_preset_var1 : L ;
            clear_preset_var2 : L ;
        }
        pin (A) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0017349 ;
            rise_capacitance : 0.0016834 ;
            fall_capacitance : 0.0017879 ;
            timing () {
                related_pin : "PC_B" ;
                timing_type : setup_rising ;
                rise_constraint (scalar) {
                    values ("0.18484") ;
                }
                fall_constraint (scalar) {
                    values ("0.18571") ;
                }
            }
            timing () {
                related_pin : "PC_B" ;
                timing_type : hold_falling ;
                rise_constraint (scalar) {
                    values ("-0.36676") ;
                }
                fall_constraint (scalar) {
                    values ("-0.36793") ;
                }
            }
        }
        pin (A_N) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0017429 ;
            rise_capacitance : 0.0016972 ;
            fall_capacitance : 0.0017899 ;
            timing () {
                related_pin : "PC_B" ;
                timing_type : setup_rising ;
                rise_constraint (scalar) {
                    values ("0.18571") ;
                }
                fall_constraint (scalar) {
                    values ("0.18484") ;
                }
            }
            timing () {
                related_pin : "PC_B" ;
                timing_type : hold_falling ;
                rise_constraint (scalar) {
                    values ("-0.36793") ;
                }
                fall_constraint (scalar) {
                    values ("-0.36676") ;
                }
            }
        }
        pin (PC_B) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0048113 ;
            rise_capacitance : 0.0065393 ;
            fall_capacitance : 0.0035399 ;
            clock : true ;
        }
        pin (PC) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0007947 ;
            rise_capacitance : 0.00079534 ;
            fall_capacitance : 0.00079407 ;
        }
        pin (Y) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 0.025457 ;
            function : "IQ" ;
            timing () {
                related_pin : "PC_B" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.051167, 0.062005, 0.080247, 0.11694, 0.17212", \
                            "0.078464, 0.088771, 0.10645, 0.14267, 0.19755", \
                            "0.12548, 0.14022, 0.16015, 0.19521, 0.24919", \
                            "0.20104, 0.22375, 0.25415, 0.30061, 0.35503", \
                            "0.29455, 0.32763, 0.37103, 0.43642, 0.50957", \
                            "0.3757, 0.41827, 0.47332, 0.55508, 0.64593") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.063408, 0.090265, 0.13626, 0.22889, 0.36802", \
                            "0.06402, 0.088559, 0.13391, 0.22623, 0.36559", \
                            "0.078254, 0.097352, 0.13526, 0.22235, 0.36086", \
                            "0.12702, 0.13811, 0.16329, 0.23284, 0.35672", \
                            "0.20957, 0.21655, 0.23487, 0.28032, 0.38155", \
                            "0.3084, 0.30203, 0.31401, 0.35019, 0.42835") ;
                }
            }
            timing () {
                related_pin : "PC_B" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.068617, 0.095267, 0.14238, 0.23993, 0.38835", \
                            "0.091923, 0.11382, 0.15569, 0.24784, 0.39281", \
                            "0.14636, 0.16571, 0.1986, 0.27786, 0.41254", \
                            "0.24437, 0.27085, 0.30674, 0.37016, 0.48209", \
                            "0.37572, 0.41299, 0.4604, 0.53427, 0.62837", \
                            "0.49574, 0.54276, 0.60201, 0.68956, 0.79374") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.09126, 0.11756, 0.16519, 0.27171, 0.44267", \
                            "0.14036, 0.16082, 0.20161, 0.29399, 0.44649", \
                            "0.25416, 0.26645, 0.29557, 0.37132, 0.50519", \
                            "0.48451, 0.49905, 0.51747, 0.56815, 0.67326", \
                            "0.81776, 0.84117, 0.86782, 0.90549, 0.9785", \
                            "1.142, 1.1739, 1.2099, 1.2572, 1.3135") ;
                }
            }
            internal_power () {
                related_pin : "PC_B" ;
                rise_power (energy_by_load) {
                    values ("-0.0052004, -0.0052042, -0.0052074, -0.0052103, -0.0052115", \
                            "-0.0051961, -0.005201, -0.0052049, -0.0052081, -0.0052103", \
                            "-0.0051878, -0.0051951, -0.0052003, -0.0052052, -0.0052079", \
                            "-0.0051815, -0.0051843, -0.0051924, -0.0051992, -0.005204", \
                            "-0.0051743, -0.0051801, -0.0051856, -0.0051924, -0.0051986", \
                            "-0.0051697, -0.0051744, -0.0051817, -0.0051867, -0.0051941") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0075296, 0.0084736, 0.010028, 0.013139, 0.017832", \
                            "0.0074205, 0.0083576, 0.0098904, 0.012933, 0.01754", \
                            "0.0073268, 0.0082489, 0.0097727, 0.012778, 0.01727", \
                            "0.0072701, 0.0081695, 0.0096618, 0.012651, 0.017115", \
                            "0.0072528, 0.0081389, 0.0096091, 0.012556, 0.016991", \
                            "0.0072564, 0.008136, 0.0095977, 0.012517, 0.016922") ;
                }
            }
        }
        pin (Y_N) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 0.025474 ;
            function : "IQN" ;
            timing () {
                related_pin : "PC_B" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.050536, 0.061448, 0.079804, 0.11657, 0.1718", \
                            "0.077744, 0.088225, 0.10599, 0.14224, 0.1972", \
                            "0.12427, 0.13944, 0.15961, 0.19478, 0.24882", \
                            "0.19894, 0.22245, 0.2533, 0.29993, 0.35455", \
                            "0.29136, 0.32563, 0.36984, 0.43554, 0.50904", \
                            "0.3715, 0.41573, 0.47162, 0.55404, 0.6453") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.061126, 0.088251, 0.13441, 0.22696, 0.36656", \
                            "0.061906, 0.086584, 0.13193, 0.22447, 0.36376", \
                            "0.076608, 0.095456, 0.13316, 0.22029, 0.35918", \
                            "0.12571, 0.13686, 0.16153, 0.23093, 0.35484", \
                            "0.20918, 0.21539, 0.23342, 0.27871, 0.37926", \
                            "0.30977, 0.30134, 0.31244, 0.34893, 0.42617") ;
                }
            }
            timing () {
                related_pin : "PC_B" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.066427, 0.092807, 0.13976, 0.23736, 0.38605", \
                            "0.090413, 0.11187, 0.15334, 0.24521, 0.3903", \
                            "0.14473, 0.16444, 0.19695, 0.27562, 0.40982", \
                            "0.24187, 0.2691, 0.30588, 0.36887, 0.48022", \
                            "0.3722, 0.41014, 0.45844, 0.53341, 0.62753", \
                            "0.49095, 0.54085, 0.60004, 0.6889, 0.79381") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.08914, 0.11512, 0.16253, 0.26867, 0.43959", \
                            "0.13901, 0.15894, 0.19933, 0.29111, 0.44367", \
                            "0.25344, 0.26554, 0.29407, 0.36926, 0.50198", \
                            "0.48315, 0.49825, 0.51699, 0.56704, 0.67143", \
                            "0.81553, 0.83967, 0.86697, 0.90518, 0.97777", \
                            "1.1387, 1.1719, 1.2089, 1.257, 1.3139") ;
                }
            }
            internal_power () {
                related_pin : "PC_B" ;
                rise_power (energy_by_load) {
                    values ("-0.0048165, -0.0048212, -0.0048245, -0.0048272, -0.0048282", \
                            "-0.0048124, -0.0048172, -0.004822, -0.0048254, -0.0048272", \
                            "-0.0048025, -0.0048107, -0.0048166, -0.0048219, -0.0048253", \
                            "-0.0047959, -0.0048006, -0.0048076, -0.0048154, -0.0048211", \
                            "-0.0047886, -0.0047949, -0.0048017, -0.004808, -0.0048145", \
                            "-0.004785, -0.0047899, -0.0047972, -0.0048033, -0.0048097") ;
                }
                fall_power (energy_by_load) {
                    values ("0.006877, 0.00782, 0.0093727, 0.012483, 0.01718", \
                            "0.0067665, 0.0077046, 0.0092373, 0.012278, 0.016884", \
                            "0.0066739, 0.0075939, 0.0091162, 0.012128, 0.016616", \
                            "0.0066185, 0.0075157, 0.0090087, 0.011994, 0.016461", \
                            "0.0066028, 0.0074871, 0.0089557, 0.011902, 0.016333", \
                            "0.0066061, 0.007485, 0.0089445, 0.011864, 0.016263") ;
                }
            }
        }
    }
}
