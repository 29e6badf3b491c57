/* written by char/liberty.tcl from tests/cases/char_small.dict, its cell renamed sbl_buf_x2, for the specify tests */
library (specify_buf) {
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
        index_1 ("0.1, 0.4, 0.8") ;
        index_2 ("0.002, 0.01, 0.035") ;
    }
    power_lut_template (energy_by_load) {
        variable_1 : input_transition_time ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.1, 0.4, 0.8") ;
        index_2 ("0.002, 0.01, 0.035") ;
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
            value : 3.6064 ;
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
            capacitance : 0.0017287 ;
            rise_capacitance : 0.0016774 ;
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
            capacitance : 0.0017371 ;
            rise_capacitance : 0.0016913 ;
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
            capacitance : 0.0048552 ;
            rise_capacitance : 0.0065885 ;
            fall_capacitance : 0.0035779 ;
            clock : true ;
        }
        pin (PC_B) {
            direction : inout ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.00078533 ;
            rise_capacitance : 0.00078556 ;
            fall_capacitance : 0.0007851 ;
        }
        pin (Y) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            function : "IQ" ;
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.090001, 0.12987, 0.26117", \
                            "0.2728, 0.30055, 0.35266", \
                            "0.53013, 0.5521, 0.61712") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.078551, 0.17489, 0.48444", \
                            "0.13541, 0.2135, 0.52001", \
                            "0.2441, 0.31121, 0.60112") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.010117, 0.062873, 0.26601", \
                            "0.020086, 0.078811, 0.34875", \
                            "0.031222, 0.13326, 0.42206") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.068919, 0.14868, 0.41641", \
                            "0.13718, 0.20913, 0.46612", \
                            "0.25507, 0.31562, 0.55515") ;
                }
            }
            internal_power () {
                related_pin : "PC" ;
                rise_power (energy_by_load) {
                    values ("-0.0052742, -0.0052788, -0.0052854", \
                            "-0.0052705, -0.0052752, -0.0052843", \
                            "-0.0052617, -0.005268, -0.0052824") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0075943, 0.008538, 0.017895", \
                            "0.0074837, 0.0084212, 0.017603", \
                            "0.007389, 0.0083167, 0.017421") ;
                }
            }
        }
        pin (Y_N) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            function : "IQN" ;
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                cell_rise (phase_by_load) {
                    values ("0.091202, 0.13105, 0.26281", \
                            "0.27391, 0.30172, 0.3539", \
                            "0.5315, 0.55327, 0.61826") ;
                }
                rise_transition (phase_by_load) {
                    values ("0.079012, 0.17533, 0.48507", \
                            "0.13602, 0.21411, 0.52055", \
                            "0.24467, 0.3117, 0.60162") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (phase_by_load) {
                    values ("0.011032, 0.06361, 0.26718", \
                            "0.021122, 0.079533, 0.3499", \
                            "0.032006, 0.13411, 0.42317") ;
                }
                fall_transition (phase_by_load) {
                    values ("0.069301, 0.14911, 0.41702", \
                            "0.13766, 0.2096, 0.4666", \
                            "0.25549, 0.3161, 0.55566") ;
                }
            }
            internal_power () {
                related_pin : "PC" ;
                rise_power (energy_by_load) {
                    values ("-0.0048899, -0.0048947, -0.0049024", \
                            "-0.004885, -0.0048906, -0.0049014", \
                            "-0.004874, -0.0048831, -0.0048995") ;
                }
                fall_power (energy_by_load) {
                    values ("0.0069515, 0.0078949, 0.017255", \
                            "0.0068396, 0.0077776, 0.016959", \
                            "0.006744, 0.007679, 0.016781") ;
                }
            }
        }
    }
}
