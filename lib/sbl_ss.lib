/* written by char/char.tcl from the decks in build/char/ss */
library (sbl_ss) {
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
    nom_voltage : 1.62 ;
    nom_temperature : -40 ;
    default_cell_leakage_power : 0 ;
    default_fanout_load : 1 ;
    default_inout_pin_cap : 0 ;
    default_input_pin_cap : 0 ;
    default_output_pin_cap : 0 ;
    default_leakage_power_density : 0 ;
    voltage_map (VPWR, 1.62) ;
    voltage_map (VCC, 0.5) ;
    voltage_map (VGND, 0) ;
    operating_conditions (ss_1p62v_m40c) {
        process : 1 ;
        voltage : 1.62 ;
        temperature : -40 ;
    }
    default_operating_conditions : ss_1p62v_m40c ;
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
        cell_leakage_power : 0.16729 ;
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
            value : 0.010443 ;
        }
        leakage_power () {
            when : "!A & A_N & !PC" ;
            value : 0.010488 ;
        }
        leakage_power () {
            when : "!A & !A_N & PC" ;
            value : 0.48094 ;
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
            capacitance : 0.0016436 ;
            rise_capacitance : 0.0015922 ;
            fall_capacitance : 0.0016967 ;
            timing () {
                related_pin : "PC" ;
                timing_type : setup_rising ;
                rise_constraint (scalar) {
                    values ("0.2449") ;
                }
                fall_constraint (scalar) {
                    values ("0.24752") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : hold_falling ;
                rise_constraint (scalar) {
                    values ("-0.48659") ;
                }
                fall_constraint (scalar) {
                    values ("-0.48717") ;
                }
            }
        }
        pin (A_N) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0016531 ;
            rise_capacitance : 0.0016076 ;
            fall_capacitance : 0.0017 ;
            timing () {
                related_pin : "PC" ;
                timing_type : setup_rising ;
                rise_constraint (scalar) {
                    values ("0.24752") ;
                }
                fall_constraint (scalar) {
                    values ("0.2449") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : hold_falling ;
                rise_constraint (scalar) {
                    values ("-0.48717") ;
                }
                fall_constraint (scalar) {
                    values ("-0.48659") ;
                }
            }
        }
        pin (PC) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0043353 ;
            rise_capacitance : 0.0062073 ;
            fall_capacitance : 0.0030279 ;
            clock : true ;
        }
        pin (PC_B) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.00078504 ;
            rise_capacitance : 0.00078582 ;
            fall_capacitance : 0.00078425 ;
        }
        pin (Y) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 0.0103 ;
            function : "IQ" ;
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.072413, 0.088473, 0.11546, 0.16983, 0.25142", \
                            "0.10523, 0.12097, 0.14777, 0.20191, 0.28343", \
                            "0.1709, 0.18607, 0.21244, 0.26629, 0.34757", \
                            "0.29615, 0.31507, 0.34237, 0.39524, 0.47599", \
                            "0.46716, 0.4933, 0.53068, 0.58973, 0.6694", \
                            "0.62783, 0.65959, 0.70612, 0.77919, 0.8635") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.1049, 0.14537, 0.2156, 0.35813, 0.57279", \
                            "0.10537, 0.14565, 0.21565, 0.35794, 0.57242", \
                            "0.10657, 0.146, 0.21575, 0.35767, 0.5722", \
                            "0.12055, 0.15341, 0.21721, 0.3576, 0.57166", \
                            "0.15638, 0.18181, 0.23495, 0.36111, 0.57125", \
                            "0.19944, 0.22105, 0.26491, 0.37695, 0.57367") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.25517, 0.38096, 0.59412, 1.0229, 1.6686", \
                            "0.27275, 0.39188, 0.59829, 1.0221, 1.6642", \
                            "0.32745, 0.43577, 0.62837, 1.035, 1.6661", \
                            "0.46009, 0.55664, 0.72997, 1.1049, 1.7038", \
                            "0.67308, 0.76157, 0.91989, 1.2633, 1.8209", \
                            "0.89145, 0.97565, 1.1249, 1.4492, 1.977") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.28996, 0.42304, 0.65776, 1.1355, 1.8495", \
                            "0.33427, 0.45907, 0.67725, 1.1363, 1.8513", \
                            "0.44526, 0.55803, 0.75911, 1.1878, 1.8598", \
                            "0.69395, 0.79341, 0.97357, 1.3628, 1.9935", \
                            "1.0853, 1.1749, 1.3373, 1.6935, 2.2712", \
                            "1.4832, 1.5677, 1.7186, 2.0517, 2.5994") ;
                }
            }
            internal_power () {
                related_pin : "PC" ;
                rise_power (energy_by_load) {
                    values ("-0.0043416, -0.0043423, -0.004343, -0.0043437, -0.0043434", \
                            "-0.0043403, -0.0043412, -0.0043428, -0.0043437, -0.0043437", \
                            "-0.0043387, -0.0043394, -0.0043413, -0.004343, -0.0043435", \
                            "-0.004336, -0.0043369, -0.0043388, -0.0043408, -0.0043422", \
                            "-0.0043326, -0.0043349, -0.0043365, -0.0043396, -0.0043404", \
                            "-0.004333, -0.0043323, -0.0043351, -0.0043377, -0.0043394") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0064858, 0.0073787, 0.0088635, 0.011836, 0.016311", \
                            "0.0064055, 0.0072871, 0.0087378, 0.011654, 0.016074", \
                            "0.0063408, 0.0072103, 0.0086469, 0.011498, 0.015807", \
                            "0.0062948, 0.0071533, 0.008575, 0.011405, 0.015633", \
                            "0.0062748, 0.0071226, 0.0085312, 0.011345, 0.01556", \
                            "0.0062676, 0.0071154, 0.0085135, 0.011314, 0.015515") ;
                }
            }
        }
        pin (Y_N) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 0.010318 ;
            function : "IQN" ;
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.073417, 0.089563, 0.11665, 0.17101, 0.2526", \
                            "0.10609, 0.12198, 0.1489, 0.20308, 0.28462", \
                            "0.17183, 0.1871, 0.21353, 0.2674, 0.34872", \
                            "0.29763, 0.31637, 0.34349, 0.39637, 0.4772", \
                            "0.46944, 0.49523, 0.53204, 0.59083, 0.67067", \
                            "0.63073, 0.6621, 0.70814, 0.78056, 0.86464") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.10383, 0.14459, 0.21485, 0.35756, 0.57228", \
                            "0.10387, 0.14443, 0.21462, 0.35715, 0.57201", \
                            "0.1045, 0.14445, 0.21441, 0.35663, 0.57126", \
                            "0.11768, 0.15125, 0.21554, 0.35622, 0.57049", \
                            "0.15274, 0.17893, 0.23266, 0.35949, 0.57007", \
                            "0.19489, 0.21743, 0.26206, 0.37508, 0.57222") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.24483, 0.37029, 0.58337, 1.0126, 1.6584", \
                            "0.26324, 0.38174, 0.58811, 1.0116, 1.654", \
                            "0.3195, 0.42705, 0.61858, 1.0254, 1.6566", \
                            "0.45343, 0.5497, 0.72186, 1.0955, 1.6949", \
                            "0.66719, 0.75581, 0.91373, 1.2558, 1.8121", \
                            "0.88578, 0.97001, 1.1196, 1.443, 1.969") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.27908, 0.41147, 0.64544, 1.1234, 1.8406", \
                            "0.32418, 0.44842, 0.66558, 1.124, 1.8409", \
                            "0.43665, 0.54848, 0.74883, 1.1754, 1.8461", \
                            "0.68686, 0.78621, 0.96508, 1.3538, 1.9818", \
                            "1.0791, 1.1689, 1.3301, 1.6847, 2.2635", \
                            "1.4776, 1.5616, 1.713, 2.0441, 2.591") ;
                }
            }
            internal_power () {
                related_pin : "PC" ;
                rise_power (energy_by_load) {
                    values ("-0.0040464, -0.0040472, -0.0040478, -0.0040486, -0.0040465", \
                            "-0.0040448, -0.0040464, -0.0040474, -0.0040486, -0.0040476", \
                            "-0.0040426, -0.0040444, -0.0040461, -0.0040475, -0.0040476", \
                            "-0.0040401, -0.0040406, -0.0040438, -0.0040459, -0.0040468", \
                            "-0.0040351, -0.0040392, -0.0040407, -0.004044, -0.0040449", \
                            "-0.0040352, -0.0040364, -0.0040397, -0.0040418, -0.0040441") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0059682, 0.0068615, 0.0083449, 0.011317, 0.01579", \
                            "0.0058871, 0.0067686, 0.0082202, 0.011135, 0.015554", \
                            "0.005821, 0.0066895, 0.0081282, 0.010981, 0.015289", \
                            "0.0057784, 0.0066326, 0.0080537, 0.010888, 0.015119", \
                            "0.0057586, 0.0066051, 0.008012, 0.010823, 0.015041", \
                            "0.0057506, 0.0065976, 0.0079956, 0.010793, 0.014994") ;
                }
            }
        }
    }
    cell (sbl_buf_x2_pcb) {
        area : 12.512 ;
        cell_leakage_power : 0.16729 ;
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
            value : 0.010443 ;
        }
        leakage_power () {
            when : "!A & A_N & !PC_B" ;
            value : 0.010488 ;
        }
        leakage_power () {
            when : "!A & !A_N & PC_B" ;
            value : 0.48095 ;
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
            capacitance : 0.0016498 ;
            rise_capacitance : 0.0015984 ;
            fall_capacitance : 0.0017028 ;
            timing () {
                related_pin : "PC_B" ;
                timing_type : setup_rising ;
                rise_constraint (scalar) {
                    values ("0.24548") ;
                }
                fall_constraint (scalar) {
                    values ("0.24723") ;
                }
            }
            timing () {
                related_pin : "PC_B" ;
                timing_type : hold_falling ;
                rise_constraint (scalar) {
                    values ("-0.48659") ;
                }
                fall_constraint (scalar) {
                    values ("-0.48746") ;
                }
            }
        }
        pin (A_N) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0016588 ;
            rise_capacitance : 0.0016134 ;
            fall_capacitance : 0.0017055 ;
            timing () {
                related_pin : "PC_B" ;
                timing_type : setup_rising ;
                rise_constraint (scalar) {
                    values ("0.24723") ;
                }
                fall_constraint (scalar) {
                    values ("0.24548") ;
                }
            }
            timing () {
                related_pin : "PC_B" ;
                timing_type : hold_falling ;
                rise_constraint (scalar) {
                    values ("-0.48746") ;
                }
                fall_constraint (scalar) {
                    values ("-0.48659") ;
                }
            }
        }
        pin (PC_B) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.0042919 ;
            rise_capacitance : 0.0061577 ;
            fall_capacitance : 0.0029915 ;
            clock : true ;
        }
        pin (PC) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.00079399 ;
            rise_capacitance : 0.00079516 ;
            fall_capacitance : 0.00079282 ;
        }
        pin (Y) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 0.010287 ;
            function : "IQ" ;
            timing () {
                related_pin : "PC_B" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.072951, 0.088904, 0.11588, 0.17017, 0.25176", \
                            "0.10572, 0.12139, 0.14821, 0.20232, 0.28387", \
                            "0.17144, 0.18655, 0.21287, 0.26658, 0.34788", \
                            "0.29706, 0.3157, 0.3428, 0.39564, 0.47646", \
                            "0.46868, 0.49425, 0.5313, 0.59017, 0.66991", \
                            "0.62997, 0.6612, 0.70701, 0.77987, 0.86399") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.10651, 0.14677, 0.21677, 0.35929, 0.574", \
                            "0.10686, 0.14697, 0.21676, 0.35902, 0.57377", \
                            "0.10788, 0.14721, 0.21676, 0.35875, 0.5732", \
                            "0.12145, 0.15436, 0.21828, 0.35851, 0.57255", \
                            "0.15695, 0.18231, 0.23577, 0.36179, 0.57198", \
                            "0.19973, 0.22112, 0.26546, 0.37757, 0.5742") ;
                }
            }
            timing () {
                related_pin : "PC_B" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.25482, 0.38048, 0.5936, 1.0225, 1.6682", \
                            "0.27226, 0.39143, 0.59803, 1.0217, 1.6626", \
                            "0.32706, 0.43531, 0.62795, 1.0352, 1.6648", \
                            "0.4596, 0.5563, 0.7296, 1.104, 1.7045", \
                            "0.67275, 0.76136, 0.91926, 1.2625, 1.8201", \
                            "0.89104, 0.97526, 1.1246, 1.4485, 1.976") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.29012, 0.42323, 0.65781, 1.1346, 1.8493", \
                            "0.33423, 0.45914, 0.67731, 1.1365, 1.8526", \
                            "0.44496, 0.55778, 0.75872, 1.1863, 1.8598", \
                            "0.69367, 0.79329, 0.9726, 1.3642, 1.9916", \
                            "1.0849, 1.1743, 1.3363, 1.6933, 2.2729", \
                            "1.4832, 1.5674, 1.718, 2.052, 2.5985") ;
                }
            }
            internal_power () {
                related_pin : "PC_B" ;
                rise_power (energy_by_load) {
                    values ("-0.0042904, -0.0042907, -0.0042917, -0.0042921, -0.004292", \
                            "-0.0042887, -0.00429, -0.0042912, -0.0042921, -0.0042922", \
                            "-0.0042872, -0.004288, -0.0042896, -0.0042911, -0.0042919", \
                            "-0.0042842, -0.0042858, -0.0042876, -0.0042895, -0.0042909", \
                            "-0.0042808, -0.0042829, -0.0042857, -0.0042884, -0.0042887", \
                            "-0.0042814, -0.0042815, -0.0042839, -0.0042866, -0.0042881") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0064417, 0.0073352, 0.0088199, 0.011792, 0.016266", \
                            "0.0063616, 0.007243, 0.0086932, 0.011611, 0.016032", \
                            "0.0062971, 0.0071666, 0.0086038, 0.011454, 0.015764", \
                            "0.0062528, 0.0071096, 0.0085321, 0.011362, 0.015586", \
                            "0.0062324, 0.0070803, 0.0084893, 0.011303, 0.015516", \
                            "0.0062253, 0.0070728, 0.008471, 0.011272, 0.015472") ;
                }
            }
        }
        pin (Y_N) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 0.010306 ;
            function : "IQN" ;
            timing () {
                related_pin : "PC_B" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.072721, 0.088893, 0.11602, 0.17038, 0.25198", \
                            "0.10537, 0.12134, 0.14825, 0.20247, 0.28402", \
                            "0.17111, 0.18645, 0.21292, 0.2668, 0.34814", \
                            "0.29679, 0.31567, 0.34289, 0.39579, 0.47668", \
                            "0.46834, 0.4943, 0.53126, 0.59023, 0.67004", \
                            "0.62952, 0.66114, 0.70721, 0.77988, 0.86405") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.10421, 0.14493, 0.21525, 0.35766, 0.57269", \
                            "0.10431, 0.14484, 0.21501, 0.35745, 0.5721", \
                            "0.10507, 0.14488, 0.21472, 0.35704, 0.57156", \
                            "0.11848, 0.15182, 0.21595, 0.3566, 0.57078", \
                            "0.15385, 0.17976, 0.23335, 0.35974, 0.57025", \
                            "0.19632, 0.21826, 0.2628, 0.37543, 0.57258") ;
                }
            }
            timing () {
                related_pin : "PC_B" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.24409, 0.36967, 0.58267, 1.0116, 1.6582", \
                            "0.26229, 0.38093, 0.58721, 1.011, 1.654", \
                            "0.31846, 0.42599, 0.61773, 1.0245, 1.6553", \
                            "0.45229, 0.54871, 0.721, 1.0941, 1.6941", \
                            "0.66601, 0.75469, 0.91254, 1.2542, 1.8107", \
                            "0.88456, 0.96859, 1.1183, 1.4418, 1.9684") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.27903, 0.41182, 0.64571, 1.1239, 1.8382", \
                            "0.32384, 0.44836, 0.6661, 1.1237, 1.8396", \
                            "0.43602, 0.54812, 0.74811, 1.1753, 1.8485", \
                            "0.68609, 0.78544, 0.96445, 1.354, 1.9811", \
                            "1.0782, 1.1678, 1.3296, 1.6844, 2.2633", \
                            "1.4769, 1.5608, 1.7123, 2.0442, 2.589") ;
                }
            }
            internal_power () {
                related_pin : "PC_B" ;
                rise_power (energy_by_load) {
                    values ("-0.0039947, -0.0039962, -0.0039969, -0.0039972, -0.0039951", \
                            "-0.0039934, -0.0039952, -0.0039963, -0.0039966, -0.003996", \
                            "-0.003991, -0.0039933, -0.0039948, -0.0039963, -0.0039965", \
                            "-0.0039892, -0.00399, -0.0039926, -0.0039944, -0.0039954", \
                            "-0.0039847, -0.0039883, -0.0039897, -0.0039925, -0.0039939", \
                            "-0.0039846, -0.0039857, -0.0039886, -0.0039908, -0.0039928") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0059158, 0.0068089, 0.0082918, 0.011264, 0.015737", \
                            "0.0058354, 0.0067161, 0.0081681, 0.011082, 0.015502", \
                            "0.0057703, 0.0066387, 0.0080775, 0.01093, 0.015237", \
                            "0.0057277, 0.0065817, 0.0080031, 0.010837, 0.015067", \
                            "0.0057077, 0.006555, 0.0079619, 0.010773, 0.014992", \
                            "0.0057003, 0.0065465, 0.0079454, 0.010743, 0.014945") ;
                }
            }
        }
    }
}
