library (etchmux_stdcell_slow_1p08V_125C) {
  comment : "etchmux-compare: flow/liberty.tcl from flow/char.tcl's results (netlists etchmux_mux2tg_1: build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.pex.spice; model section mos_ss, 1.08 V, 125 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (etchmux_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : etchmux_stdcell_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (etchmux_mux2tg_1) {
    area : 16.3296;
    cell_footprint : "etchmux_mux2tg";
    cell_leakage_power : 1436.6;
    leakage_power () {
      value : 863.171;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1337.44;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1532.46;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1417.68;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1160.99;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1830.28;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1635.26;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1715.51;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134087, 0.24378, 0.312269, 0.424805, 0.61282, 0.925924, 1.4476", \
            "0.174722, 0.284561, 0.353201, 0.465779, 0.653883, 0.967012, 1.48872", \
            "0.206449, 0.317167, 0.385813, 0.498503, 0.686645, 0.999797, 1.52152", \
            "0.25699, 0.369939, 0.438734, 0.551553, 0.739745, 1.05293, 1.57467", \
            "0.332563, 0.450628, 0.519672, 0.632584, 0.820882, 1.13415, 1.65588", \
            "0.437265, 0.567163, 0.636856, 0.749792, 0.938038, 1.25135, 1.77313", \
            "0.574241, 0.728826, 0.801078, 0.914586, 1.10282, 1.41601, 1.9377" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377593, 0.168725, 0.264594, 0.424608, 0.69329, 1.14139, 1.88825", \
            "0.0381178, 0.169097, 0.264587, 0.424554, 0.693247, 1.14139, 1.88831", \
            "0.0398284, 0.169707, 0.264792, 0.424596, 0.693248, 1.1414, 1.88832", \
            "0.0428533, 0.171005, 0.265775, 0.425137, 0.693505, 1.1415, 1.88834", \
            "0.0509878, 0.174329, 0.267829, 0.426173, 0.694239, 1.14179, 1.88853", \
            "0.0648829, 0.182334, 0.272478, 0.428715, 0.695591, 1.14284, 1.88918", \
            "0.0896292, 0.201691, 0.285378, 0.435766, 0.699071, 1.14491, 1.89072" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.153834, 0.262178, 0.323732, 0.423078, 0.588208, 0.862799, 1.31761", \
            "0.192729, 0.301292, 0.362926, 0.462331, 0.627503, 0.902124, 1.35765", \
            "0.22519, 0.334456, 0.396217, 0.4957, 0.660882, 0.935546, 1.39159", \
            "0.277062, 0.388897, 0.451039, 0.550739, 0.71601, 0.990707, 1.44738", \
            "0.353372, 0.470937, 0.533893, 0.634065, 0.799647, 1.07448, 1.53165", \
            "0.456882, 0.586374, 0.650956, 0.751903, 0.917744, 1.19284, 1.65043", \
            "0.590074, 0.741683, 0.810087, 0.913035, 1.07939, 1.3545, 1.8122" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0423053, 0.150191, 0.226677, 0.356426, 0.576318, 0.944582, 1.5591", \
            "0.0418145, 0.150345, 0.226689, 0.356452, 0.576328, 0.944756, 1.55924", \
            "0.043428, 0.150559, 0.227136, 0.356614, 0.576424, 0.944769, 1.55923", \
            "0.0467275, 0.15304, 0.228385, 0.35726, 0.576687, 0.944859, 1.55926", \
            "0.0540853, 0.157845, 0.231949, 0.359588, 0.578049, 0.945472, 1.55956", \
            "0.0669825, 0.167801, 0.239541, 0.364443, 0.580864, 0.947325, 1.56076", \
            "0.0901054, 0.189247, 0.255966, 0.374896, 0.586735, 0.95059, 1.56325" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.130563, 0.239595, 0.307957, 0.42036, 0.60829, 0.921325, 1.44296", \
            "0.171979, 0.281312, 0.349857, 0.462378, 0.650351, 0.963423, 1.48507", \
            "0.204292, 0.314559, 0.383088, 0.495703, 0.683765, 0.996851, 1.51851", \
            "0.255381, 0.368062, 0.436761, 0.549471, 0.737586, 1.05069, 1.57236", \
            "0.331534, 0.449407, 0.518364, 0.631208, 0.819412, 1.13259, 1.65426", \
            "0.436557, 0.566476, 0.636097, 0.748973, 0.937142, 1.25036, 1.77204", \
            "0.573716, 0.728467, 0.800667, 0.914093, 1.10225, 1.41533, 1.93692" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0371894, 0.168788, 0.264531, 0.424593, 0.693285, 1.14139, 1.88826", \
            "0.0378919, 0.168716, 0.264642, 0.424632, 0.693298, 1.14138, 1.88828", \
            "0.0395884, 0.169644, 0.264756, 0.424661, 0.693298, 1.14138, 1.88832", \
            "0.0426887, 0.170757, 0.265624, 0.425043, 0.693493, 1.14148, 1.88834", \
            "0.0507331, 0.174249, 0.267742, 0.426137, 0.694157, 1.14179, 1.88852", \
            "0.0649822, 0.1823, 0.272402, 0.428629, 0.695516, 1.14275, 1.88911", \
            "0.0899037, 0.201742, 0.285348, 0.435666, 0.698955, 1.14478, 1.89059" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.156439, 0.264714, 0.326211, 0.425473, 0.590527, 0.86509, 1.3199", \
            "0.19483, 0.30338, 0.364966, 0.464286, 0.629385, 0.90397, 1.35947", \
            "0.226952, 0.336199, 0.397904, 0.497313, 0.662444, 0.93705, 1.39306", \
            "0.278439, 0.390255, 0.452358, 0.551999, 0.717207, 0.991852, 1.44848", \
            "0.354517, 0.472007, 0.534924, 0.635036, 0.80055, 1.07532, 1.53245", \
            "0.457876, 0.58728, 0.651829, 0.752727, 0.918497, 1.19352, 1.65104", \
            "0.590987, 0.742395, 0.810748, 0.91364, 1.07992, 1.35496, 1.81257" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042268, 0.150448, 0.226959, 0.356329, 0.576372, 0.944713, 1.55923", \
            "0.0420265, 0.150366, 0.226932, 0.356335, 0.576373, 0.944712, 1.55926", \
            "0.0436123, 0.150669, 0.227151, 0.356644, 0.57641, 0.944769, 1.55923", \
            "0.0468462, 0.15307, 0.22843, 0.357313, 0.576702, 0.944851, 1.55927", \
            "0.0539918, 0.157851, 0.231939, 0.359549, 0.578005, 0.945538, 1.55956", \
            "0.0667779, 0.16772, 0.239524, 0.364407, 0.580783, 0.947258, 1.56071", \
            "0.0900002, 0.189169, 0.255893, 0.374849, 0.586639, 0.950483, 1.56315" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A0 * A1)";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109287, 0.218875, 0.28727, 0.399726, 0.587672, 0.900728, 1.42237", \
            "0.150468, 0.260707, 0.329297, 0.441826, 0.629866, 0.942939, 1.46461", \
            "0.182272, 0.294232, 0.36293, 0.475551, 0.663598, 0.97669, 1.49836", \
            "0.231511, 0.347366, 0.416168, 0.5289, 0.717049, 1.03014, 1.55178", \
            "0.301561, 0.42688, 0.495722, 0.608433, 0.79661, 1.10978, 1.63137", \
            "0.396193, 0.54083, 0.610266, 0.722583, 0.910439, 1.22349, 1.74507", \
            "0.521337, 0.699632, 0.773013, 0.885769, 1.07294, 1.38541, 1.90662" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0367767, 0.168512, 0.264539, 0.424596, 0.693291, 1.14139, 1.88829", \
            "0.0388624, 0.169261, 0.264756, 0.42455, 0.693231, 1.14139, 1.88832", \
            "0.0424266, 0.170165, 0.265211, 0.424859, 0.693352, 1.1414, 1.88832", \
            "0.0507428, 0.172575, 0.266704, 0.425726, 0.69388, 1.14163, 1.88837", \
            "0.0652435, 0.178264, 0.270104, 0.427692, 0.695211, 1.1425, 1.88882", \
            "0.0866606, 0.192323, 0.277868, 0.431619, 0.697517, 1.14422, 1.89018", \
            "0.11677, 0.224263, 0.299265, 0.44303, 0.702909, 1.14744, 1.89266" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.131047, 0.239651, 0.301175, 0.400474, 0.565586, 0.840158, 1.295", \
            "0.166671, 0.275564, 0.337195, 0.436559, 0.601686, 0.876298, 1.33182", \
            "0.197743, 0.307915, 0.369748, 0.469257, 0.634407, 0.909033, 1.36505", \
            "0.246761, 0.36058, 0.422912, 0.522745, 0.688049, 0.962674, 1.41928", \
            "0.315652, 0.437714, 0.50079, 0.601091, 0.766852, 1.04176, 1.49883", \
            "0.404851, 0.543027, 0.607446, 0.708023, 0.873742, 1.14894, 1.60666", \
            "0.514345, 0.68059, 0.749312, 0.851359, 1.0167, 1.29124, 1.74887" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0415155, 0.149956, 0.226609, 0.356381, 0.576291, 0.944746, 1.55924", \
            "0.0416178, 0.150285, 0.226861, 0.356302, 0.57638, 0.944701, 1.55926", \
            "0.0445169, 0.151107, 0.227568, 0.356624, 0.576475, 0.944716, 1.55926", \
            "0.0508794, 0.154428, 0.229836, 0.358149, 0.577271, 0.945016, 1.55928", \
            "0.064118, 0.161438, 0.234962, 0.361903, 0.579725, 0.946589, 1.55996", \
            "0.085697, 0.176373, 0.244986, 0.367855, 0.583744, 0.949739, 1.56248", \
            "0.115469, 0.206966, 0.267474, 0.381778, 0.590889, 0.95401, 1.56644" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142041, 0.251508, 0.319987, 0.432664, 0.620738, 0.933931, 1.45559", \
            "0.18252, 0.291864, 0.36044, 0.473026, 0.661156, 0.974335, 1.49604", \
            "0.213957, 0.323151, 0.391567, 0.50421, 0.692346, 1.00553, 1.52726", \
            "0.260333, 0.369385, 0.437645, 0.550172, 0.738236, 1.05143, 1.57319", \
            "0.323131, 0.432458, 0.500698, 0.613005, 0.800756, 1.11377, 1.6355", \
            "0.404227, 0.54083, 0.610266, 0.722583, 0.910439, 1.22349, 1.74507", \
            "0.521337, 0.699632, 0.773013, 0.885769, 1.07294, 1.38541, 1.90662" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0379673, 0.169018, 0.264734, 0.424621, 0.693308, 1.14139, 1.88829", \
            "0.0388624, 0.169261, 0.264756, 0.424566, 0.693262, 1.14139, 1.88832", \
            "0.0424266, 0.170165, 0.265211, 0.424859, 0.693352, 1.1414, 1.88832", \
            "0.0507428, 0.172575, 0.266704, 0.425726, 0.69388, 1.14163, 1.88837", \
            "0.0652435, 0.178264, 0.270104, 0.427692, 0.695211, 1.1425, 1.88882", \
            "0.0866606, 0.192323, 0.277868, 0.431619, 0.697517, 1.14422, 1.89018", \
            "0.11677, 0.224263, 0.299265, 0.44303, 0.702909, 1.14744, 1.89266" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.152059, 0.260375, 0.321975, 0.421341, 0.586481, 0.861112, 1.31847", \
            "0.193365, 0.301567, 0.363185, 0.462571, 0.627752, 0.902393, 1.35976", \
            "0.223508, 0.331355, 0.39287, 0.492177, 0.657353, 0.932005, 1.38938", \
            "0.267928, 0.37561, 0.436903, 0.535959, 0.700884, 0.975485, 1.43287", \
            "0.329641, 0.437714, 0.50079, 0.601091, 0.766852, 1.04176, 1.49883", \
            "0.412054, 0.543027, 0.607446, 0.708023, 0.873742, 1.14894, 1.60666", \
            "0.520171, 0.68059, 0.749312, 0.851359, 1.0167, 1.29124, 1.74887" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0424452, 0.150404, 0.22694, 0.356381, 0.57637, 0.944746, 1.55926", \
            "0.0417153, 0.150285, 0.226861, 0.356374, 0.57638, 0.944737, 1.55926", \
            "0.0445169, 0.151107, 0.227568, 0.356624, 0.576475, 0.944716, 1.55926", \
            "0.0508794, 0.154428, 0.229836, 0.358149, 0.577271, 0.945016, 1.55928", \
            "0.064118, 0.161438, 0.234962, 0.361903, 0.579725, 0.946589, 1.55996", \
            "0.085697, 0.176373, 0.244986, 0.367855, 0.583744, 0.949739, 1.56248", \
            "0.115469, 0.206966, 0.267474, 0.381778, 0.590889, 0.95401, 1.56644" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A0 * !A1)";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142041, 0.251508, 0.319987, 0.432664, 0.620738, 0.933931, 1.45559", \
            "0.18252, 0.291864, 0.36044, 0.473026, 0.661156, 0.974335, 1.49604", \
            "0.213957, 0.323151, 0.391567, 0.50421, 0.692346, 1.00553, 1.52726", \
            "0.260333, 0.369385, 0.437645, 0.550172, 0.738236, 1.05143, 1.57319", \
            "0.323131, 0.432458, 0.500698, 0.613005, 0.800756, 1.11377, 1.6355", \
            "0.404227, 0.514713, 0.583042, 0.695307, 0.882965, 1.19561, 1.71695", \
            "0.506503, 0.619632, 0.688361, 0.800943, 0.988958, 1.30179, 1.82292" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0379673, 0.169018, 0.264734, 0.424621, 0.693308, 1.14135, 1.8882", \
            "0.0378013, 0.168974, 0.264494, 0.424566, 0.693262, 1.14139, 1.8883", \
            "0.0378252, 0.168579, 0.264399, 0.424511, 0.693262, 1.14139, 1.8883", \
            "0.0378679, 0.168637, 0.264042, 0.4241, 0.693059, 1.14134, 1.8883", \
            "0.0389359, 0.168442, 0.263738, 0.423556, 0.692384, 1.14082, 1.88807", \
            "0.0414017, 0.16927, 0.26437, 0.423636, 0.691849, 1.1398, 1.88713", \
            "0.0462565, 0.171178, 0.265682, 0.424855, 0.692774, 1.1401, 1.88654" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.152059, 0.260375, 0.321975, 0.421341, 0.586481, 0.861112, 1.31847", \
            "0.193365, 0.301567, 0.363185, 0.462571, 0.627752, 0.902393, 1.35976", \
            "0.223508, 0.331355, 0.39287, 0.492177, 0.657353, 0.932005, 1.38938", \
            "0.267928, 0.37561, 0.436903, 0.535959, 0.700884, 0.975485, 1.43287", \
            "0.329641, 0.437478, 0.498721, 0.597584, 0.762147, 1.03632, 1.49348", \
            "0.412054, 0.520855, 0.582322, 0.681399, 0.845963, 1.11981, 1.5764", \
            "0.520171, 0.631433, 0.693467, 0.793197, 0.958534, 1.23298, 1.68965" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0424452, 0.150404, 0.22694, 0.356314, 0.57637, 0.94471, 1.55926", \
            "0.0417153, 0.150047, 0.226754, 0.356374, 0.57633, 0.944737, 1.55926", \
            "0.0415148, 0.149967, 0.226388, 0.356132, 0.576234, 0.944713, 1.55926", \
            "0.0416373, 0.149539, 0.225851, 0.355297, 0.5756, 0.944407, 1.55917", \
            "0.042567, 0.149568, 0.225442, 0.354665, 0.574579, 0.943161, 1.55842", \
            "0.0436938, 0.150396, 0.226336, 0.355173, 0.574422, 0.942381, 1.557", \
            "0.0480905, 0.15258, 0.22822, 0.357254, 0.576319, 0.943557, 1.55693" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00463366;
      rise_capacitance : 0.00463416;
      rise_capacitance_range (0.0046341, 0.00463422);
      fall_capacitance : 0.00463316;
      fall_capacitance_range (0.00463303, 0.00463329);
    }
    pin (A1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00415599;
      rise_capacitance : 0.00415625;
      rise_capacitance_range (0.00412986, 0.00418264);
      fall_capacitance : 0.00415574;
      fall_capacitance_range (0.00412922, 0.00418225);
    }
    pin (S) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00684238;
      rise_capacitance : 0.00684383;
      rise_capacitance_range (0.00603581, 0.00764913);
      fall_capacitance : 0.00684093;
      fall_capacitance_range (0.00603297, 0.00764587);
    }
  }
}
