library (etchmux_stdcell_typ_1p20V_25C) {
  comment : "etchmux-compare: flow/liberty.tcl from flow/char.tcl's results (netlists etchmux_mux2tg_1: build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.pex.spice; model section mos_tt, 1.2 V, 25 C)";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (etchmux_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : etchmux_stdcell_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (etchmux_mux2tg_1) {
    area : 16.3296;
    cell_footprint : "etchmux_mux2tg";
    cell_leakage_power : 265.356;
    leakage_power () {
      value : 205.408;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 252.318;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 290.424;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 240.514;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 241.785;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 326.807;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 288.699;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 276.893;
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
            "0.0858423, 0.156424, 0.200351, 0.272387, 0.392798, 0.593311, 0.927379", \
            "0.119685, 0.190704, 0.234796, 0.306897, 0.427448, 0.627992, 0.96209", \
            "0.1439, 0.215937, 0.260163, 0.332292, 0.452829, 0.653449, 0.987559", \
            "0.180729, 0.255128, 0.299237, 0.371599, 0.492175, 0.692834, 1.02697", \
            "0.23268, 0.312262, 0.356722, 0.429067, 0.549652, 0.750325, 1.08452", \
            "0.301979, 0.392759, 0.438026, 0.510512, 0.631026, 0.831637, 1.16582", \
            "0.390818, 0.501904, 0.550597, 0.624453, 0.745596, 0.946467, 1.28063" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239808, 0.10976, 0.171699, 0.275289, 0.44969, 0.740681, 1.22565", \
            "0.0250034, 0.109426, 0.171624, 0.275439, 0.449778, 0.740682, 1.22567", \
            "0.0264508, 0.110311, 0.172056, 0.275675, 0.449875, 0.740725, 1.22567", \
            "0.0298738, 0.111935, 0.172857, 0.276027, 0.450178, 0.740846, 1.22577", \
            "0.0366133, 0.115088, 0.174672, 0.276946, 0.450751, 0.741428, 1.22597", \
            "0.0484752, 0.123613, 0.180141, 0.279782, 0.451927, 0.742156, 1.22658", \
            "0.0674909, 0.1432, 0.194345, 0.288729, 0.456948, 0.744989, 1.22825" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0996321, 0.167156, 0.204618, 0.264481, 0.363703, 0.528677, 0.803319", \
            "0.133305, 0.20127, 0.238791, 0.298794, 0.398091, 0.563093, 0.837788", \
            "0.158167, 0.227451, 0.265204, 0.325327, 0.424668, 0.58969, 0.864383", \
            "0.195414, 0.267487, 0.305737, 0.366141, 0.465679, 0.630787, 0.905482", \
            "0.247043, 0.324662, 0.363734, 0.424596, 0.524381, 0.689686, 0.964522", \
            "0.31511, 0.402822, 0.443663, 0.505546, 0.605525, 0.770887, 1.04589", \
            "0.400202, 0.506691, 0.55182, 0.616738, 0.718342, 0.884207, 1.15924" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264987, 0.0926583, 0.138684, 0.216775, 0.349785, 0.57266, 0.944919", \
            "0.0271463, 0.0927821, 0.138835, 0.216924, 0.34977, 0.572769, 0.94496", \
            "0.0287934, 0.0938249, 0.139586, 0.217253, 0.350021, 0.572783, 0.944957", \
            "0.0320961, 0.0968464, 0.141339, 0.218597, 0.350728, 0.573109, 0.94503", \
            "0.0384398, 0.101578, 0.145043, 0.221027, 0.352287, 0.574146, 0.945636", \
            "0.0502379, 0.111342, 0.152717, 0.226, 0.355019, 0.575781, 0.946906", \
            "0.0690863, 0.131704, 0.17017, 0.238836, 0.363086, 0.580183, 0.949343" \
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
            "0.0835377, 0.153632, 0.197447, 0.269393, 0.389727, 0.590185, 0.924218", \
            "0.118175, 0.188825, 0.232844, 0.304874, 0.425346, 0.62583, 0.959879", \
            "0.142775, 0.214499, 0.258664, 0.330716, 0.451178, 0.651737, 0.985793", \
            "0.179953, 0.254151, 0.298204, 0.370486, 0.490991, 0.691595, 1.02567", \
            "0.232153, 0.311698, 0.35608, 0.428374, 0.548874, 0.749478, 1.0836", \
            "0.301588, 0.392417, 0.437623, 0.510034, 0.630475, 0.830995, 1.16509", \
            "0.39052, 0.501596, 0.550194, 0.623919, 0.744908, 0.945636, 1.27967" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235939, 0.109673, 0.171664, 0.27519, 0.449645, 0.740683, 1.22561", \
            "0.0248849, 0.10933, 0.171635, 0.275391, 0.449755, 0.740697, 1.22565", \
            "0.0262097, 0.110275, 0.172034, 0.275639, 0.449849, 0.740735, 1.22566", \
            "0.0298117, 0.111833, 0.172804, 0.276018, 0.450149, 0.740852, 1.22576", \
            "0.0367962, 0.115051, 0.174623, 0.276893, 0.450704, 0.741373, 1.22594", \
            "0.0488843, 0.123647, 0.180099, 0.279703, 0.451843, 0.742067, 1.22652", \
            "0.067687, 0.143151, 0.19421, 0.288496, 0.456707, 0.744797, 1.2281" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101234, 0.168736, 0.206159, 0.265978, 0.365166, 0.530114, 0.80474", \
            "0.134512, 0.202434, 0.239919, 0.299883, 0.399133, 0.564107, 0.838778", \
            "0.159229, 0.228394, 0.26611, 0.326197, 0.425496, 0.590486, 0.865147", \
            "0.196327, 0.26824, 0.306467, 0.366818, 0.466308, 0.631379, 0.906044", \
            "0.247742, 0.325299, 0.364336, 0.425157, 0.524892, 0.690145, 0.964941", \
            "0.315798, 0.403346, 0.444149, 0.505986, 0.605914, 0.771217, 1.04616", \
            "0.400885, 0.507045, 0.552063, 0.616838, 0.718276, 0.88399, 1.15892" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263901, 0.0927132, 0.138752, 0.21681, 0.349797, 0.572667, 0.944923", \
            "0.0272877, 0.0929057, 0.138882, 0.216945, 0.349762, 0.572772, 0.94496", \
            "0.0288268, 0.093907, 0.139598, 0.217261, 0.350023, 0.572771, 0.944952", \
            "0.0322087, 0.0968515, 0.141381, 0.218611, 0.350703, 0.573112, 0.945036", \
            "0.0383834, 0.101644, 0.145024, 0.220949, 0.352254, 0.574101, 0.94568", \
            "0.0501245, 0.111323, 0.152667, 0.225948, 0.354961, 0.575722, 0.946849", \
            "0.0688775, 0.131472, 0.169883, 0.238515, 0.362748, 0.57991, 0.949166" \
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
            "0.0706274, 0.141177, 0.185019, 0.257019, 0.377377, 0.57785, 0.911889", \
            "0.105148, 0.176916, 0.220858, 0.293028, 0.413475, 0.613982, 0.948069", \
            "0.128743, 0.20226, 0.246477, 0.318688, 0.439128, 0.639638, 0.973717", \
            "0.162873, 0.240602, 0.284823, 0.357085, 0.477624, 0.678176, 1.01225", \
            "0.209426, 0.295876, 0.340212, 0.412194, 0.532692, 0.733272, 1.0674", \
            "0.271176, 0.373532, 0.419046, 0.490991, 0.611022, 0.811314, 1.14532", \
            "0.352707, 0.479177, 0.529989, 0.603832, 0.724234, 0.924554, 1.25827" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232346, 0.109623, 0.171644, 0.275221, 0.449669, 0.740684, 1.22562", \
            "0.02623, 0.109905, 0.171664, 0.275504, 0.449809, 0.740611, 1.22567", \
            "0.030238, 0.11141, 0.172413, 0.275893, 0.450046, 0.740696, 1.22569", \
            "0.0373097, 0.113502, 0.174138, 0.276775, 0.450589, 0.741218, 1.22587", \
            "0.0476292, 0.119885, 0.177412, 0.278308, 0.451622, 0.742125, 1.22642", \
            "0.0633753, 0.133365, 0.185987, 0.28272, 0.453585, 0.74333, 1.22751", \
            "0.0851417, 0.16279, 0.208065, 0.296626, 0.461145, 0.747506, 1.22999" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0856362, 0.153342, 0.19078, 0.250623, 0.349833, 0.514795, 0.78943", \
            "0.11742, 0.185919, 0.223472, 0.283477, 0.382753, 0.547748, 0.82243", \
            "0.141379, 0.211626, 0.249506, 0.309656, 0.409023, 0.57401, 0.848688", \
            "0.176071, 0.250111, 0.288461, 0.349028, 0.448702, 0.613839, 0.888488", \
            "0.22216, 0.303924, 0.34297, 0.403808, 0.503585, 0.669053, 0.943987", \
            "0.281128, 0.376542, 0.417429, 0.478841, 0.578408, 0.743618, 1.01873", \
            "0.355465, 0.471622, 0.517545, 0.582056, 0.682648, 0.847763, 1.12243" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258491, 0.0924805, 0.138623, 0.216754, 0.349782, 0.572662, 0.944921", \
            "0.027449, 0.0930343, 0.138957, 0.216999, 0.34977, 0.572774, 0.944957", \
            "0.0306428, 0.0947224, 0.14026, 0.217664, 0.350244, 0.572882, 0.944973", \
            "0.0371258, 0.0988767, 0.142888, 0.219735, 0.35155, 0.573654, 0.945245", \
            "0.0474618, 0.105269, 0.147773, 0.222902, 0.353809, 0.575462, 0.946531", \
            "0.0629695, 0.119426, 0.158102, 0.228992, 0.357008, 0.577615, 0.948652", \
            "0.0845029, 0.147031, 0.181276, 0.245431, 0.366824, 0.58268, 0.951517" \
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
            "0.0916514, 0.162071, 0.206016, 0.278139, 0.398603, 0.59916, 0.933259", \
            "0.125844, 0.195973, 0.239891, 0.31212, 0.432591, 0.633161, 0.967299", \
            "0.148517, 0.218714, 0.262449, 0.334514, 0.455012, 0.655597, 0.989743", \
            "0.179777, 0.250065, 0.293828, 0.365685, 0.485975, 0.686506, 1.02063", \
            "0.220649, 0.295876, 0.340212, 0.412194, 0.532692, 0.733272, 1.0674", \
            "0.273178, 0.373532, 0.419046, 0.490991, 0.611022, 0.811314, 1.14532", \
            "0.352707, 0.479177, 0.529989, 0.603832, 0.724234, 0.924554, 1.25827" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240798, 0.109779, 0.171705, 0.27526, 0.449688, 0.740684, 1.22563", \
            "0.02623, 0.109905, 0.171664, 0.275504, 0.449809, 0.740613, 1.22567", \
            "0.030238, 0.11141, 0.172413, 0.275893, 0.450046, 0.740696, 1.22569", \
            "0.0373097, 0.113502, 0.174138, 0.276775, 0.450589, 0.741218, 1.22587", \
            "0.0476292, 0.119885, 0.177412, 0.278308, 0.451622, 0.742125, 1.22642", \
            "0.0633753, 0.133365, 0.185987, 0.28272, 0.453585, 0.74333, 1.22751", \
            "0.0851417, 0.16279, 0.208065, 0.296626, 0.461145, 0.747506, 1.22999" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0987886, 0.166304, 0.203794, 0.263695, 0.36292, 0.527904, 0.80258", \
            "0.132854, 0.200035, 0.237412, 0.297304, 0.396568, 0.561568, 0.83628", \
            "0.154885, 0.221812, 0.259172, 0.318835, 0.417997, 0.582949, 0.857652", \
            "0.185626, 0.252608, 0.289886, 0.349424, 0.448702, 0.613839, 0.888488", \
            "0.226946, 0.303924, 0.34297, 0.403808, 0.503585, 0.669053, 0.943987", \
            "0.281913, 0.376542, 0.417429, 0.478841, 0.578408, 0.743618, 1.01873", \
            "0.355465, 0.471622, 0.517545, 0.582056, 0.682648, 0.847763, 1.12243" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263828, 0.0928585, 0.13877, 0.21684, 0.349805, 0.572696, 0.944939", \
            "0.027449, 0.0930343, 0.138957, 0.216999, 0.34977, 0.572774, 0.944962", \
            "0.0306428, 0.0947224, 0.14026, 0.217664, 0.350244, 0.572882, 0.944973", \
            "0.0371258, 0.0988767, 0.142888, 0.219735, 0.35155, 0.573654, 0.945245", \
            "0.0474618, 0.105269, 0.147773, 0.222902, 0.353809, 0.575462, 0.946531", \
            "0.0629695, 0.119426, 0.158102, 0.228992, 0.357008, 0.577615, 0.948652", \
            "0.0845029, 0.147031, 0.181276, 0.245431, 0.366824, 0.58268, 0.951517" \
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
            "0.0916514, 0.162071, 0.206016, 0.278139, 0.398603, 0.59916, 0.933259", \
            "0.125844, 0.195973, 0.239891, 0.31212, 0.432591, 0.633161, 0.967299", \
            "0.148517, 0.218714, 0.262449, 0.334514, 0.455012, 0.655597, 0.989743", \
            "0.179777, 0.250065, 0.293828, 0.365685, 0.485975, 0.686506, 1.02063", \
            "0.220649, 0.291372, 0.335218, 0.407097, 0.527227, 0.727554, 1.06152", \
            "0.273178, 0.345063, 0.389111, 0.461168, 0.581453, 0.781687, 1.11545", \
            "0.338224, 0.412847, 0.457361, 0.529873, 0.65085, 0.851664, 1.18567" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240798, 0.109779, 0.171705, 0.27526, 0.449688, 0.740684, 1.22563", \
            "0.0241744, 0.109041, 0.171251, 0.275368, 0.449773, 0.740613, 1.22567", \
            "0.0241446, 0.108907, 0.171029, 0.275164, 0.44968, 0.740579, 1.22567", \
            "0.0247452, 0.109361, 0.170778, 0.274595, 0.449168, 0.740465, 1.22554", \
            "0.0255024, 0.109217, 0.170963, 0.274486, 0.44894, 0.739882, 1.22512", \
            "0.0280437, 0.110336, 0.171951, 0.275192, 0.449039, 0.739749, 1.22455", \
            "0.0326569, 0.112498, 0.173762, 0.276878, 0.450849, 0.741112, 1.2251" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0987886, 0.166304, 0.203794, 0.263695, 0.36292, 0.527904, 0.80258", \
            "0.132854, 0.200035, 0.237412, 0.297304, 0.396568, 0.561568, 0.83628", \
            "0.154885, 0.221812, 0.259172, 0.318835, 0.417997, 0.582949, 0.857652", \
            "0.185626, 0.252608, 0.289886, 0.349424, 0.448326, 0.61305, 0.887642", \
            "0.226946, 0.294321, 0.331717, 0.391288, 0.490136, 0.654598, 0.928833", \
            "0.281913, 0.350303, 0.387903, 0.447795, 0.546972, 0.711599, 0.985723", \
            "0.353087, 0.423853, 0.462069, 0.522919, 0.623363, 0.789433, 1.0645" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263828, 0.0928585, 0.13877, 0.21684, 0.349805, 0.572696, 0.944939", \
            "0.0260823, 0.0922998, 0.138312, 0.2167, 0.349685, 0.572758, 0.944962", \
            "0.0259471, 0.0920978, 0.137941, 0.216233, 0.349403, 0.572562, 0.944908", \
            "0.0264181, 0.0919822, 0.13787, 0.215681, 0.348605, 0.571893, 0.944551", \
            "0.0268021, 0.0923985, 0.138117, 0.215841, 0.34836, 0.571227, 0.943534", \
            "0.0283235, 0.0934456, 0.139037, 0.216634, 0.349099, 0.571504, 0.943088", \
            "0.0321511, 0.0962092, 0.141437, 0.219646, 0.35271, 0.574886, 0.945348" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0048115;
      rise_capacitance : 0.00481165;
      rise_capacitance_range (0.00481152, 0.00481179);
      fall_capacitance : 0.00481135;
      fall_capacitance_range (0.00481134, 0.00481136);
    }
    pin (A1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00433382;
      rise_capacitance : 0.0043339;
      rise_capacitance_range (0.00430762, 0.00436017);
      fall_capacitance : 0.00433375;
      fall_capacitance_range (0.00430729, 0.00436021);
    }
    pin (S) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00708615;
      rise_capacitance : 0.00708644;
      rise_capacitance_range (0.00622137, 0.00794858);
      fall_capacitance : 0.00708586;
      fall_capacitance_range (0.00622071, 0.00794822);
    }
  }
}
