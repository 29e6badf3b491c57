/* specify test case: the data set of tests/cases/char_small.dict as sbl_buf_x2, Y_N with two rising_edge groups */
library (specify_buf) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1uA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1pW" ;
    capacitive_load_unit (1, ff) ;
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
    voltage_map (VGND, 0) ;
    voltage_map (VCC, 0.5) ;
    operating_conditions (specify_buf) {
        process : 1 ;
        voltage : 1.8 ;
        temperature : 27 ;
    }
    default_operating_conditions : specify_buf ;
    lu_table_template (delay_template) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.1, 0.4, 0.8") ;
        index_2 ("2, 10, 35") ;
    }
    power_lut_template (energy_template) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.1, 0.4, 0.8") ;
        index_2 ("2, 10, 35") ;
    }
    lu_table_template (constraint_template) {
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("0.1, 0.8") ;
        index_2 ("0.1, 0.8") ;
    }
    cell (sbl_buf_x2) {
        area : 12.512 ;
        cell_leakage_power : 3.6064 ;
        pg_pin (VPWR) {
            voltage_name : VPWR ;
            pg_type : primary_power ;
        }
        pg_pin (VGND) {
            voltage_name : VGND ;
            pg_type : primary_ground ;
        }
        pg_pin (VCC) {
            voltage_name : VCC ;
            pg_type : primary_power ;
        }
        leakage_power () {
            when : "A & !A_N & !PC" ;
            value : 3.6065 ;
        }
        leakage_power () {
            when : "!A & A_N & !PC" ;
            value : 3.6064 ;
        }
        latch (IQ, IQN) {
            enable : "PC" ;
            data_in : "A" ;
            clear : "!PC" ;
            preset : "!PC" ;
            clear_preset_var1 : L ;
            clear_preset_var2 : L ;
        }
        pin (A) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 1.6716 ;
            timing () {
                related_pin : "PC" ;
                timing_type : setup_rising ;
                rise_constraint (constraint_template) {
                    values ("0.031, 0.052", \
                            "0.047, 0.066") ;
                }
                fall_constraint (constraint_template) {
                    values ("0.029, 0.049", \
                            "0.044, 0.061") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : hold_rising ;
                rise_constraint (scalar) {
                    values ("0.012") ;
                }
                fall_constraint (scalar) {
                    values ("0.015") ;
                }
            }
        }
        pin (A_N) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 1.7019 ;
        }
        pin (PC) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 2.9252 ;
            clock : true ;
        }
        pin (PC_B) {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.78546 ;
        }
        pin (Y) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 35 ;
            function : "IQ" ;
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                cell_rise (delay_template) {
                    values ("0.090001, 0.12987, 0.26117", \
                            "0.2728, 0.30055, 0.35266", \
                            "0.53013, 0.5521, 0.61712") ;
                }
                rise_transition (delay_template) {
                    values ("0.078551, 0.17489, 0.48444", \
                            "0.13541, 0.2135, 0.52001", \
                            "0.2441, 0.31121, 0.60112") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (delay_template) {
                    values ("0.010117, 0.062873, 0.26601", \
                            "0.020086, 0.078811, 0.34875", \
                            "0.031222, 0.13326, 0.42206") ;
                }
                fall_transition (delay_template) {
                    values ("0.068919, 0.14868, 0.41641", \
                            "0.13718, 0.20913, 0.46612", \
                            "0.25507, 0.31562, 0.55515") ;
                }
            }
            internal_power () {
                related_pin : "PC" ;
                rise_power (energy_template) {
                    values ("3.0655, 8.0617, 24.916", \
                            "3.1022, 8.1011, 25.003", \
                            "3.2017, 8.221, 25.121") ;
                }
                fall_power (energy_template) {
                    values ("2.2083, 5.4074, 17.467", \
                            "2.3011, 5.5102, 17.612", \
                            "2.4155, 5.6121, 17.801") ;
                }
            }
        }
        pin (Y_N) {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            max_capacitance : 35 ;
            function : "IQN" ;
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                when : "A_N" ;
                cell_rise (delay_template) {
                    values ("0.091202, 0.13105, 0.26281", \
                            "0.27391, 0.30172, 0.3539", \
                            "0.5315, 0.55327, 0.61826") ;
                }
                rise_transition (delay_template) {
                    values ("0.079012, 0.17533, 0.48507", \
                            "0.13602, 0.21411, 0.52055", \
                            "0.24467, 0.3117, 0.60162") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : rising_edge ;
                when : "!A" ;
                cell_rise (delay_template) {
                    values ("0.091202, 0.13105, 0.26281", \
                            "0.27391, 0.41, 0.3539", \
                            "0.5315, 0.55327, 0.61826") ;
                }
                rise_transition (delay_template) {
                    values ("0.079012, 0.17533, 0.48507", \
                            "0.13602, 0.21411, 0.52055", \
                            "0.24467, 0.3117, 0.60162") ;
                }
            }
            timing () {
                related_pin : "PC" ;
                timing_type : clear ;
                timing_sense : positive_unate ;
                cell_fall (delay_template) {
                    values ("0.011032, 0.06361, 0.26718", \
                            "0.021122, 0.079533, 0.3499", \
                            "0.032006, 0.13411, 0.42317") ;
                }
                fall_transition (delay_template) {
                    values ("0.069301, 0.14911, 0.41702", \
                            "0.13766, 0.2096, 0.4666", \
                            "0.25549, 0.3161, 0.55566") ;
                }
            }
            internal_power () {
                related_pin : "PC" ;
                rise_power (energy_template) {
                    values ("3.0712, 8.0702, 24.93", \
                            "3.1101, 8.109, 25.017", \
                            "3.2102, 8.2299, 25.136") ;
                }
                fall_power (energy_template) {
                    values ("2.2114, 5.412, 17.478", \
                            "2.305, 5.5151, 17.623", \
                            "2.419, 5.617, 17.812") ;
                }
            }
        }
    }
}
