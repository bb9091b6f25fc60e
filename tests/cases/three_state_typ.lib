library (etchmux_stdcell_typ_1p20V_25C) {
  comment : "made-up figures in the three-state form, tests/cases/three_state_lib.tcl";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (etchmux_einv_1) {
    area : 7.2576;
    cell_footprint : "etchmux_einv";
    cell_leakage_power : 125;
    leakage_power () {
      value : 100;
      when : "!A&!TE_B&Z";
    }
    leakage_power () {
      value : 110;
      when : "A&!TE_B&!Z";
    }
    leakage_power () {
      value : 120;
      when : "!A&TE_B&!Z";
    }
    leakage_power () {
      value : 130;
      when : "!A&TE_B&Z";
    }
    leakage_power () {
      value : 140;
      when : "A&TE_B&!Z";
    }
    leakage_power () {
      value : 150;
      when : "A&TE_B&Z";
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.14, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
            "0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
            "0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
            "0.23, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
            "0.24, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
            "0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.26, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.34, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.35, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.36, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.4, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
            "0.41, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
            "0.42, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
            "0.43, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
            "0.44, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
            "0.45, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
            "0.46, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.14, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.611, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.003, 0.003);
      fall_capacitance : 0.003;
      fall_capacitance_range (0.003, 0.003);
    }
    pin (TE_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      rise_capacitance_range (0.004, 0.004);
      fall_capacitance : 0.004;
      fall_capacitance_range (0.004, 0.004);
    }
  }
  cell (etchmux_einv_2) {
    area : 10.8864;
    cell_footprint : "etchmux_einv";
    cell_leakage_power : 225;
    leakage_power () {
      value : 200;
      when : "!A&!TE_B&Z";
    }
    leakage_power () {
      value : 210;
      when : "A&!TE_B&!Z";
    }
    leakage_power () {
      value : 220;
      when : "!A&TE_B&!Z";
    }
    leakage_power () {
      value : 230;
      when : "!A&TE_B&Z";
    }
    leakage_power () {
      value : 240;
      when : "A&TE_B&!Z";
    }
    leakage_power () {
      value : 250;
      when : "A&TE_B&Z";
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.1, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.11, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.12, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126", \
            "1.13, 1.131, 1.132, 1.133, 1.134, 1.135, 1.136", \
            "1.14, 1.141, 1.142, 1.143, 1.144, 1.145, 1.146", \
            "1.15, 1.151, 1.152, 1.153, 1.154, 1.155, 1.156", \
            "1.16, 1.161, 1.162, 1.163, 1.164, 1.165, 1.166" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.05, 1.051, 1.052, 1.053, 1.054, 1.055, 1.056", \
            "1.06, 1.061, 1.062, 1.063, 1.064, 1.065, 1.066", \
            "1.07, 1.071, 1.072, 1.073, 1.074, 1.075, 1.076", \
            "1.08, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.09, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.1, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.11, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.2, 1.201, 1.202, 1.203, 1.204, 1.205, 1.206", \
            "1.21, 1.211, 1.212, 1.213, 1.214, 1.215, 1.216", \
            "1.22, 1.221, 1.222, 1.223, 1.224, 1.225, 1.226", \
            "1.23, 1.231, 1.232, 1.233, 1.234, 1.235, 1.236", \
            "1.24, 1.241, 1.242, 1.243, 1.244, 1.245, 1.246", \
            "1.25, 1.251, 1.252, 1.253, 1.254, 1.255, 1.256", \
            "1.26, 1.261, 1.262, 1.263, 1.264, 1.265, 1.266" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.06, 1.061, 1.062, 1.063, 1.064, 1.065, 1.066", \
            "1.07, 1.071, 1.072, 1.073, 1.074, 1.075, 1.076", \
            "1.08, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.09, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.1, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.11, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.12, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.3, 1.301, 1.302, 1.303, 1.304, 1.305, 1.306", \
            "1.31, 1.311, 1.312, 1.313, 1.314, 1.315, 1.316", \
            "1.32, 1.321, 1.322, 1.323, 1.324, 1.325, 1.326", \
            "1.33, 1.331, 1.332, 1.333, 1.334, 1.335, 1.336", \
            "1.34, 1.341, 1.342, 1.343, 1.344, 1.345, 1.346", \
            "1.35, 1.351, 1.352, 1.353, 1.354, 1.355, 1.356", \
            "1.36, 1.361, 1.362, 1.363, 1.364, 1.365, 1.366" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.07, 1.071, 1.072, 1.073, 1.074, 1.075, 1.076", \
            "1.08, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.09, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.1, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.11, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.12, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126", \
            "1.13, 1.131, 1.132, 1.133, 1.134, 1.135, 1.136" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.4, 1.401, 1.402, 1.403, 1.404, 1.405, 1.406", \
            "1.41, 1.411, 1.412, 1.413, 1.414, 1.415, 1.416", \
            "1.42, 1.421, 1.422, 1.423, 1.424, 1.425, 1.426", \
            "1.43, 1.431, 1.432, 1.433, 1.434, 1.435, 1.436", \
            "1.44, 1.441, 1.442, 1.443, 1.444, 1.445, 1.446", \
            "1.45, 1.451, 1.452, 1.453, 1.454, 1.455, 1.456", \
            "1.46, 1.461, 1.462, 1.463, 1.464, 1.465, 1.466" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.08, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.09, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.1, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.11, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.12, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126", \
            "1.13, 1.131, 1.132, 1.133, 1.134, 1.135, 1.136", \
            "1.14, 1.141, 1.142, 1.143, 1.144, 1.145, 1.146" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.5, 1.501, 1.502, 1.503, 1.504, 1.505, 1.506", \
            "1.51, 1.511, 1.512, 1.513, 1.514, 1.515, 1.516", \
            "1.52, 1.521, 1.522, 1.523, 1.524, 1.525, 1.526", \
            "1.53, 1.531, 1.532, 1.533, 1.534, 1.535, 1.536", \
            "1.54, 1.541, 1.542, 1.543, 1.544, 1.545, 1.546", \
            "1.55, 1.551, 1.552, 1.553, 1.554, 1.555, 1.556", \
            "1.56, 1.561, 1.562, 1.563, 1.564, 1.565, 1.566" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.6, 1.601, 1.602, 1.603, 1.604, 1.605, 1.606", \
            "1.61, 1.611, 1.612, 1.613, 1.614, 1.615, 1.616", \
            "1.62, 1.621, 1.622, 1.623, 1.624, 1.625, 1.626", \
            "1.63, 1.631, 1.632, 1.633, 1.634, 1.635, 1.636", \
            "1.64, 1.641, 1.642, 1.643, 1.644, 1.645, 1.646", \
            "1.65, 1.651, 1.652, 1.653, 1.654, 1.655, 1.656", \
            "1.66, 1.661, 1.662, 1.663, 1.664, 1.665, 1.666" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.006;
      rise_capacitance : 0.006;
      rise_capacitance_range (0.006, 0.006);
      fall_capacitance : 0.006;
      fall_capacitance_range (0.006, 0.006);
    }
    pin (TE_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.008;
      rise_capacitance : 0.008;
      rise_capacitance_range (0.008, 0.008);
      fall_capacitance : 0.008;
      fall_capacitance_range (0.008, 0.008);
    }
  }
}
