/* Hand-written trial of the SBL gate model (doc/liberty_model.rst) for sbl_buf_x2 at tt, for the characteriser's tests.
   It is not the library. Its figures were copied from ngspice runs of throwaway scripts on the extracted netlist
   from signoff extract, on 2026-12-20:
     python3 build/scratch_model/measure.py sbl_buf_x2 build/extracted/sbl_buf_x2.spice tt c2_ext
     python3 build/scratch_model/constraints_only.py sbl_buf_x2 build/extracted/sbl_buf_x2.spice tt c2_ext (setup and hold)
   signoff run of the same figures (both buffers, tt and ss), logic, liberty and arcs passed:
     signoff run build/scratch_model/scratch_model_ext_ff.toml --only logic,liberty,arcs -j 3 -v
   max_capacitance is left out, since it comes from the cascade bench. */
library (sbl_trial_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 27;
  operating_conditions (tt_1p8v_27c) {
    process : 1;
    voltage : 1.8;
    temperature : 27;
  }
  default_operating_conditions : tt_1p8v_27c;
  voltage_map (VPWR, 1.8);
  voltage_map (VCC, 0.5);
  voltage_map (VGND, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template (phase_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.7, 1");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.035");
  }
  cell (sbl_buf_x2) {
    area : 12.512;
    cell_leakage_power : 3.3566;
    leakage_power () {
      when : "!PC & A & !A_N";
      value : 3.6065;
    }
    leakage_power () {
      when : "!PC & !A & A_N";
      value : 3.6065;
    }
    leakage_power () {
      when : "PC & !A & !A_N";
      value : 2.8568;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
      clear : "!PC";
      preset : "!PC";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0017287;
      rise_capacitance : 0.0016774;
      fall_capacitance : 0.0017816;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.18455"); }
        fall_constraint (scalar) { values ("0.18601"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.36676"); }
        fall_constraint (scalar) { values ("-0.36764"); }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0017371;
      rise_capacitance : 0.0016913;
      fall_capacitance : 0.0017841;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.18601"); }
        fall_constraint (scalar) { values ("0.18455"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.36764"); }
        fall_constraint (scalar) { values ("-0.36676"); }
      }
    }
    pin (PC) {
      direction : inout;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0048552;
      rise_capacitance : 0.0065885;
      fall_capacitance : 0.0035779;
    }
    pin (PC_B) {
      direction : inout;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00078533;
      rise_capacitance : 0.00078556;
      fall_capacitance : 0.0007851;
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (phase_by_load) {
          values ("0.05107, 0.061889, 0.080128, 0.11684, 0.17206", \
                  "0.078341, 0.088669, 0.10633, 0.14254, 0.19745", \
                  "0.12526, 0.14004, 0.16008, 0.19513, 0.2491", \
                  "0.20066, 0.22355, 0.25399, 0.3005, 0.35495", \
                  "0.29408, 0.32728, 0.37082, 0.43615, 0.50945", \
                  "0.37523, 0.41794, 0.47304, 0.55495, 0.64585");
        }
        rise_transition (phase_by_load) {
          values ("0.062961, 0.089867, 0.13584, 0.2284, 0.36779", \
                  "0.063756, 0.088335, 0.13343, 0.22592, 0.36523", \
                  "0.078057, 0.097015, 0.13489, 0.22203, 0.36062", \
                  "0.12703, 0.13808, 0.16308, 0.23254, 0.35652", \
                  "0.20991, 0.21669, 0.23484, 0.28042, 0.38079", \
                  "0.3086, 0.30231, 0.31408, 0.3501, 0.42802");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (phase_by_load) {
          values ("0.068755, 0.095418, 0.14259, 0.24011, 0.38859", \
                  "0.09209, 0.11398, 0.15584, 0.24801, 0.39302", \
                  "0.14646, 0.16591, 0.19873, 0.27802, 0.41267", \
                  "0.2444, 0.27099, 0.30711, 0.37042, 0.48229", \
                  "0.3759, 0.41301, 0.46061, 0.53444, 0.6287", \
                  "0.49676, 0.54352, 0.60195, 0.69041, 0.79434");
        }
        fall_transition (phase_by_load) {
          values ("0.091295, 0.11766, 0.16522, 0.27181, 0.44256", \
                  "0.14047, 0.16077, 0.20165, 0.29394, 0.44679", \
                  "0.25422, 0.26657, 0.29562, 0.3716, 0.50515", \
                  "0.48455, 0.49913, 0.51765, 0.56837, 0.67273", \
                  "0.81799, 0.84126, 0.86787, 0.90547, 0.97873", \
                  "1.1421, 1.1743, 1.2102, 1.2575, 1.314");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (phase_by_load) {
          values ("0.050954, 0.061891, 0.080214, 0.11701, 0.1722", \
                  "0.078136, 0.088591, 0.10637, 0.14268, 0.19764", \
                  "0.12474, 0.13987, 0.16, 0.19516, 0.24917", \
                  "0.19959, 0.22298, 0.25377, 0.30027, 0.35485", \
                  "0.29219, 0.32631, 0.37034, 0.43599, 0.50935", \
                  "0.37262, 0.41644, 0.4723, 0.55463, 0.64567");
        }
        rise_transition (phase_by_load) {
          values ("0.061143, 0.088302, 0.13435, 0.22708, 0.36638", \
                  "0.061753, 0.086488, 0.13186, 0.22446, 0.36389", \
                  "0.076273, 0.095214, 0.13321, 0.22041, 0.35898", \
                  "0.1251, 0.13646, 0.16124, 0.23085, 0.35472", \
                  "0.20824, 0.21462, 0.23293, 0.27825, 0.37923", \
                  "0.30848, 0.30055, 0.31191, 0.34843, 0.42593");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (phase_by_load) {
          values ("0.066726, 0.093054, 0.14003, 0.23767, 0.38627", \
                  "0.090731, 0.11217, 0.15368, 0.24549, 0.39061", \
                  "0.14519, 0.16482, 0.19727, 0.27596, 0.4102", \
                  "0.24244, 0.26959, 0.30617, 0.3692, 0.48046", \
                  "0.37318, 0.41127, 0.45909, 0.53374, 0.62786", \
                  "0.4931, 0.54062, 0.60045, 0.68955, 0.79417");
        }
        fall_transition (phase_by_load) {
          values ("0.08917, 0.11505, 0.16248, 0.26857, 0.43991", \
                  "0.13914, 0.15902, 0.19931, 0.29123, 0.44356", \
                  "0.25364, 0.26567, 0.29419, 0.36953, 0.50212", \
                  "0.48344, 0.49848, 0.51715, 0.56725, 0.67089", \
                  "0.81597, 0.84004, 0.8672, 0.90532, 0.9778", \
                  "1.1392, 1.1723, 1.2093, 1.2573, 1.3141");
        }
      }
    }
  }
}
