library (umpire_test_lib) {
  /*
    made-up values for the writer tests
  */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  default_max_transition : 320;
  default_fanout_load : 1;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  in_place_swap_mode : match_footprint;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    area : 0.37908;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 46.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      power_down_function : "(!VDD) + (VSS)";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11, 11.113, 11.452, 12.017, 12.808, 13.825, 15.068", \
            "12.37, 12.626, 13.108, 13.816, 14.749, 15.909, 17.295", \
            "13.74, 14.139, 14.763, 15.614, 16.691, 17.994, 19.522", \
            "15.11, 15.652, 16.419, 17.413, 18.632, 20.078, 21.749", \
            "16.48, 17.164, 18.075, 19.211, 20.574, 22.162, 23.977", \
            "17.85, 18.677, 19.731, 21.01, 22.515, 24.246, 26.204", \
            "19.22, 20.19, 21.386, 22.808, 24.457, 26.331, 28.431" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13, 13.113, 13.452, 14.017, 14.808, 15.825, 17.068", \
            "14.37, 14.626, 15.108, 15.816, 16.749, 17.909, 19.295", \
            "15.74, 16.139, 16.763, 17.614, 18.691, 19.994, 21.522", \
            "17.11, 17.652, 18.419, 19.413, 20.632, 22.078, 23.749", \
            "18.48, 19.164, 20.075, 21.211, 22.574, 24.162, 25.977", \
            "19.85, 20.677, 21.731, 23.01, 24.515, 26.246, 28.204", \
            "21.22, 22.19, 23.386, 24.808, 26.457, 28.331, 30.431" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15, 15.113, 15.452, 16.017, 16.808, 17.825, 19.068", \
            "16.37, 16.626, 17.108, 17.816, 18.749, 19.909, 21.295", \
            "17.74, 18.139, 18.763, 19.614, 20.691, 21.994, 23.522", \
            "19.11, 19.652, 20.419, 21.413, 22.632, 24.078, 25.749", \
            "20.48, 21.164, 22.075, 23.211, 24.574, 26.162, 27.977", \
            "21.85, 22.677, 23.731, 25.01, 26.515, 28.246, 30.204", \
            "23.22, 24.19, 25.386, 26.808, 28.457, 30.331, 32.431" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17, 17.113, 17.452, 18.017, 18.808, 19.825, 21.068", \
            "18.37, 18.626, 19.108, 19.816, 20.749, 21.909, 23.295", \
            "19.74, 20.139, 20.763, 21.614, 22.691, 23.994, 25.522", \
            "21.11, 21.652, 22.419, 23.413, 24.632, 26.078, 27.749", \
            "22.48, 23.164, 24.075, 25.211, 26.574, 28.162, 29.977", \
            "23.85, 24.677, 25.731, 27.01, 28.515, 30.246, 32.204", \
            "25.22, 26.19, 27.386, 28.808, 30.457, 32.331, 34.431" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "(CLK * SETN)";
        sdf_cond : "(CLK & SETN)";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.5, 9.613, 9.952, 10.517, 11.308, 12.325, 13.568", \
            "10.87, 11.126, 11.608, 12.316, 13.249, 14.409, 15.795", \
            "12.24, 12.639, 13.263, 14.114, 15.191, 16.494, 18.022", \
            "13.61, 14.152, 14.919, 15.913, 17.132, 18.578, 20.249", \
            "14.98, 15.664, 16.575, 17.711, 19.074, 20.662, 22.477", \
            "16.35, 17.177, 18.231, 19.51, 21.015, 22.746, 24.704", \
            "17.72, 18.69, 19.886, 21.308, 22.957, 24.831, 26.931" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.25, 6.363, 6.702, 7.267, 8.058, 9.075, 10.318", \
            "7.62, 7.8759, 8.3577, 9.0656, 9.9994, 11.159, 12.545", \
            "8.99, 9.3887, 10.013, 10.864, 11.941, 13.244, 14.772", \
            "10.36, 10.902, 11.669, 12.663, 13.882, 15.328, 16.999", \
            "11.73, 12.414, 13.325, 14.461, 15.824, 17.412, 19.227", \
            "13.1, 13.927, 14.981, 16.26, 17.765, 19.496, 21.454", \
            "14.47, 15.44, 16.636, 18.058, 19.707, 21.581, 23.681" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.75, 8.863, 9.202, 9.767, 10.558, 11.575, 12.818", \
            "10.12, 10.376, 10.858, 11.566, 12.499, 13.659, 15.045", \
            "11.49, 11.889, 12.513, 13.364, 14.441, 15.744, 17.272", \
            "12.86, 13.402, 14.169, 15.163, 16.382, 17.828, 19.499", \
            "14.23, 14.914, 15.825, 16.961, 18.324, 19.912, 21.727", \
            "15.6, 16.427, 17.481, 18.76, 20.265, 21.996, 23.954", \
            "16.97, 17.94, 19.136, 20.558, 22.207, 24.081, 26.181" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.5, 5.613, 5.952, 6.517, 7.308, 8.325, 9.568", \
            "6.87, 7.1259, 7.6077, 8.3156, 9.2494, 10.409, 11.795", \
            "8.24, 8.6387, 9.2634, 10.114, 11.191, 12.494, 14.022", \
            "9.61, 10.152, 10.919, 11.913, 13.132, 14.578, 16.249", \
            "10.98, 11.664, 12.575, 13.711, 15.074, 16.662, 18.477", \
            "12.35, 13.177, 14.231, 15.51, 17.015, 18.746, 20.704", \
            "13.72, 14.69, 15.886, 17.308, 18.957, 20.831, 22.931" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.46291;
      rise_capacitance : 0.46291;
      rise_capacitance_range (0.33596, 0.46291);
      fall_capacitance : 0.46107;
      fall_capacitance_range (0.33386, 0.46107);
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(D * RESETN * SETN)";
        sdf_cond : "adacond7";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("21.745, 22.054, 22.491, 23.108, 23.981, 25.216, 26.963");
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("24.745, 25.054, 25.491, 26.108, 26.981, 28.216, 29.963");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.56171;
      rise_capacitance : 0.55873;
      rise_capacitance_range (0.49639, 0.55873);
      fall_capacitance : 0.56171;
      fall_capacitance_range (0.48387, 0.56171);
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
    }
    pin (RESETN) {
      direction : input;
      capacitance : 0.73981;
      rise_capacitance : 0.73981;
      rise_capacitance_range (0.6305, 0.73981);
      fall_capacitance : 0.73729;
      fall_capacitance_range (0.59413, 0.73729);
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        when : "(D * SETN)";
        sdf_cond : "adacond1";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-7, -6.8983, -6.5932, -6.0847, -5.3728, -4.4575, -3.3388", \
            "-5.767, -5.5367, -5.1031, -4.466, -3.6255, -2.5816, -1.3344", \
            "-4.534, -4.1752, -3.6129, -2.8473, -1.8782, -0.70579, 0.67006", \
            "-3.301, -2.8136, -2.1228, -1.2286, -0.13094, 1.1701, 2.6745", \
            "-2.068, -1.452, -0.63263, 0.39016, 1.6163, 3.0459, 4.6789", \
            "-0.835, -0.090443, 0.85751, 2.0089, 3.3636, 4.9218, 6.6833", \
            "0.398, 1.2711, 2.3477, 3.6276, 5.1109, 6.7976, 8.6878" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3, 2.8531, 2.4124, 1.6779, 0.6496, -0.6725, -2.2884", \
            "1.219, 0.88639, 0.25997, -0.66024, -1.8743, -3.3821, -5.1837", \
            "-0.562, -1.0803, -1.8925, -2.9984, -4.3981, -6.0916, -8.079", \
            "-2.343, -3.047, -4.0449, -5.3365, -6.922, -8.8012, -10.974", \
            "-4.124, -5.0138, -6.1973, -7.6747, -9.4458, -11.511, -13.87", \
            "-5.905, -6.9805, -8.3497, -10.013, -11.97, -14.22, -16.765", \
            "-7.686, -8.9472, -10.502, -12.351, -14.494, -16.93, -19.66" \
          );
        }
      }
    }
    pin (SETN) {
      direction : input;
      capacitance : 1.0795;
      rise_capacitance : 1.0772;
      rise_capacitance_range (0.81908, 1.0772);
      fall_capacitance : 1.0795;
      fall_capacitance_range (0.80716, 1.0795);
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
    }
    ff (IQN,IQNN) {
      clear : "!SETN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!RESETN";
    }
  }
}
