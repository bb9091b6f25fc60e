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
      value : 863.175;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1337.45;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1532.46;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1417.69;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1161;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1830.28;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1635.27;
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
            "0.138798, 0.249338, 0.317397, 0.429139, 0.615725, 0.926401, 1.44402", \
            "0.179189, 0.289738, 0.358026, 0.469853, 0.65651, 0.967226, 1.48487", \
            "0.210886, 0.322298, 0.390646, 0.502545, 0.68927, 1.00001, 1.51768", \
            "0.261497, 0.375282, 0.443727, 0.555793, 0.742588, 1.05338, 1.57106", \
            "0.337381, 0.456428, 0.525187, 0.637329, 0.824311, 1.13521, 1.65291", \
            "0.443441, 0.574168, 0.643607, 0.755798, 0.942733, 1.25371, 1.7715", \
            "0.582239, 0.737839, 0.809769, 0.922619, 1.10945, 1.42029, 1.93803" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381719, 0.167874, 0.262842, 0.421468, 0.688008, 1.13265, 1.87378", \
            "0.0388348, 0.16795, 0.262866, 0.421484, 0.687997, 1.13265, 1.87377", \
            "0.0404038, 0.168694, 0.263097, 0.421553, 0.68801, 1.13264, 1.87376", \
            "0.0435162, 0.170436, 0.264259, 0.422191, 0.688325, 1.13277, 1.87379", \
            "0.0505588, 0.173924, 0.26637, 0.423402, 0.68922, 1.13319, 1.87406", \
            "0.0659304, 0.181982, 0.271435, 0.426152, 0.69079, 1.13447, 1.87493", \
            "0.0912136, 0.202575, 0.284988, 0.433574, 0.694454, 1.1368, 1.87674" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158279, 0.268127, 0.329492, 0.428162, 0.591938, 0.864211, 1.31529", \
            "0.197212, 0.307127, 0.368593, 0.467331, 0.631189, 0.903486, 1.35523", \
            "0.229872, 0.34047, 0.402062, 0.500884, 0.664789, 0.937116, 1.38934", \
            "0.282077, 0.395353, 0.45735, 0.556451, 0.720443, 0.992832, 1.44564", \
            "0.359089, 0.478083, 0.54095, 0.640607, 0.804999, 1.07757, 1.53085", \
            "0.464063, 0.594671, 0.659227, 0.759698, 0.924457, 1.19738, 1.65115", \
            "0.599221, 0.751736, 0.820105, 0.922658, 1.08789, 1.36086, 1.81482" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0426972, 0.15062, 0.226348, 0.354365, 0.572263, 0.937269, 1.5461", \
            "0.0428181, 0.150491, 0.226215, 0.354488, 0.572246, 0.937274, 1.5462", \
            "0.0443429, 0.150909, 0.226522, 0.354664, 0.572309, 0.937277, 1.5462", \
            "0.0478859, 0.153241, 0.22817, 0.355557, 0.572718, 0.937407, 1.5462", \
            "0.0546825, 0.158287, 0.231925, 0.358112, 0.574212, 0.938141, 1.54657", \
            "0.0685519, 0.168713, 0.239682, 0.363307, 0.577348, 0.940438, 1.54809", \
            "0.0931052, 0.190632, 0.25684, 0.37463, 0.583749, 0.944149, 1.55113" \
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
            "0.135348, 0.245377, 0.313341, 0.425028, 0.611546, 0.92218, 1.43976", \
            "0.176827, 0.287002, 0.355223, 0.466968, 0.653586, 0.964236, 1.48185", \
            "0.209106, 0.320209, 0.388543, 0.500417, 0.687097, 0.997786, 1.51542", \
            "0.260312, 0.373819, 0.44233, 0.554438, 0.741224, 1.05197, 1.56962", \
            "0.33665, 0.455549, 0.524331, 0.636547, 0.823573, 1.13449, 1.65217", \
            "0.442788, 0.573518, 0.642951, 0.7552, 0.94221, 1.25326, 1.7711", \
            "0.581411, 0.737112, 0.809017, 0.921869, 1.10876, 1.41968, 1.93753" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374895, 0.167774, 0.262817, 0.421489, 0.688053, 1.13269, 1.87381", \
            "0.0377878, 0.167978, 0.262719, 0.421425, 0.687996, 1.13265, 1.87379", \
            "0.0399114, 0.168715, 0.263088, 0.421541, 0.688088, 1.13265, 1.8738", \
            "0.0432428, 0.170395, 0.264319, 0.422291, 0.688431, 1.13282, 1.87383", \
            "0.0506021, 0.173936, 0.266503, 0.423576, 0.689423, 1.13342, 1.87419", \
            "0.0660466, 0.182097, 0.27157, 0.426358, 0.691056, 1.13476, 1.87516", \
            "0.0914613, 0.202681, 0.285099, 0.433772, 0.69465, 1.13713, 1.87711" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.162795, 0.2725, 0.333805, 0.432439, 0.596192, 0.868431, 1.31952", \
            "0.200993, 0.31093, 0.372339, 0.471033, 0.634797, 0.907088, 1.35881", \
            "0.233201, 0.343858, 0.405408, 0.504223, 0.668066, 0.940363, 1.39256", \
            "0.284893, 0.398181, 0.460219, 0.559296, 0.723279, 0.995636, 1.4484", \
            "0.361085, 0.480187, 0.543137, 0.642868, 0.807338, 1.07993, 1.5332", \
            "0.465674, 0.596044, 0.660632, 0.761185, 0.926097, 1.19918, 1.65306", \
            "0.600165, 0.752388, 0.820736, 0.92332, 1.08866, 1.36179, 1.81596" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04343, 0.150593, 0.226209, 0.354583, 0.572354, 0.937314, 1.5462", \
            "0.0432244, 0.150834, 0.226403, 0.354609, 0.572379, 0.937292, 1.54624", \
            "0.0446993, 0.151021, 0.226697, 0.354619, 0.572357, 0.937335, 1.54625", \
            "0.0477351, 0.153413, 0.22834, 0.355762, 0.572879, 0.937474, 1.54625", \
            "0.0545964, 0.158548, 0.2322, 0.358491, 0.574504, 0.938508, 1.54673", \
            "0.0684005, 0.168835, 0.239977, 0.36368, 0.577913, 0.941017, 1.54853", \
            "0.0929996, 0.190556, 0.256902, 0.37483, 0.584221, 0.944799, 1.55187" \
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
            "0.110019, 0.220367, 0.288337, 0.400009, 0.586531, 0.897163, 1.41475", \
            "0.151598, 0.262495, 0.330718, 0.442451, 0.629087, 0.939764, 1.45738", \
            "0.183895, 0.296447, 0.364773, 0.476622, 0.66327, 0.973968, 1.49159", \
            "0.233645, 0.350453, 0.418813, 0.530786, 0.717511, 1.0282, 1.5458", \
            "0.304702, 0.431422, 0.499844, 0.611773, 0.79852, 1.10925, 1.62677", \
            "0.400959, 0.547463, 0.616616, 0.728088, 0.914426, 1.22499, 1.74246", \
            "0.528479, 0.709, 0.782493, 0.894427, 1.07998, 1.38978, 1.9068" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0367006, 0.167629, 0.262764, 0.421474, 0.688038, 1.13268, 1.87381", \
            "0.0388153, 0.168296, 0.262962, 0.421476, 0.688064, 1.13266, 1.87382", \
            "0.0428174, 0.169285, 0.263479, 0.421784, 0.688176, 1.1327, 1.87382", \
            "0.0512399, 0.172016, 0.265136, 0.422686, 0.688721, 1.13291, 1.87387", \
            "0.066086, 0.17835, 0.268866, 0.424808, 0.690083, 1.13383, 1.87437", \
            "0.0873083, 0.193552, 0.277641, 0.429354, 0.692646, 1.13568, 1.87575", \
            "0.118904, 0.227485, 0.300876, 0.441938, 0.698572, 1.13921, 1.87847" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.131347, 0.241388, 0.302709, 0.401342, 0.565097, 0.837354, 1.28846", \
            "0.167364, 0.277477, 0.338912, 0.437627, 0.601426, 0.873725, 1.32546", \
            "0.19887, 0.310235, 0.371859, 0.470734, 0.634568, 0.906881, 1.35908", \
            "0.248633, 0.363657, 0.425799, 0.525008, 0.688974, 0.961288, 1.41402", \
            "0.318773, 0.442143, 0.505092, 0.604769, 0.769178, 1.04173, 1.49487", \
            "0.409399, 0.549497, 0.61391, 0.713941, 0.878295, 1.15108, 1.60481", \
            "0.521651, 0.689703, 0.758674, 0.860379, 1.02439, 1.29643, 1.74996" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0414811, 0.150259, 0.226166, 0.354345, 0.572268, 0.937263, 1.54618", \
            "0.0419332, 0.150592, 0.226273, 0.354443, 0.572298, 0.937251, 1.54617", \
            "0.0452452, 0.151252, 0.226974, 0.354722, 0.572389, 0.937272, 1.54618", \
            "0.0514339, 0.154944, 0.22944, 0.356286, 0.573213, 0.937486, 1.54622", \
            "0.0651164, 0.162327, 0.235001, 0.360297, 0.575613, 0.9391, 1.54695", \
            "0.0865529, 0.178405, 0.245801, 0.366816, 0.579935, 0.942468, 1.54955", \
            "0.116803, 0.210462, 0.270084, 0.382176, 0.588147, 0.947282, 1.55377" \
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
            "0.15327, 0.263338, 0.331425, 0.443321, 0.630012, 0.940802, 1.45844", \
            "0.194157, 0.304263, 0.372292, 0.484192, 0.670878, 0.981692, 1.49936", \
            "0.227225, 0.337138, 0.405231, 0.517097, 0.703808, 1.01462, 1.53232", \
            "0.276798, 0.386651, 0.45456, 0.566284, 0.752997, 1.06379, 1.58151", \
            "0.344686, 0.454764, 0.52263, 0.634178, 0.820555, 1.1312, 1.64889", \
            "0.432142, 0.547463, 0.616616, 0.728088, 0.914426, 1.22499, 1.74246", \
            "0.542888, 0.709, 0.782493, 0.894427, 1.07998, 1.38978, 1.9068" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0385042, 0.168136, 0.262944, 0.421499, 0.688049, 1.13268, 1.87381", \
            "0.0388153, 0.168296, 0.262979, 0.421504, 0.688066, 1.13267, 1.87382", \
            "0.0428174, 0.169285, 0.263479, 0.421784, 0.688176, 1.1327, 1.87382", \
            "0.0512399, 0.172016, 0.265136, 0.422686, 0.688721, 1.13291, 1.87387", \
            "0.066086, 0.17835, 0.268866, 0.424808, 0.690083, 1.13383, 1.87437", \
            "0.0873083, 0.193552, 0.277641, 0.429354, 0.692646, 1.13568, 1.87575", \
            "0.118904, 0.227485, 0.300876, 0.441938, 0.698572, 1.13921, 1.87847" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.162235, 0.271859, 0.333266, 0.431992, 0.595822, 0.868148, 1.32158", \
            "0.204679, 0.314083, 0.37551, 0.47425, 0.638082, 0.910436, 1.36388", \
            "0.236465, 0.345589, 0.406929, 0.505603, 0.669459, 0.941806, 1.39528", \
            "0.283919, 0.392873, 0.454057, 0.5525, 0.716145, 0.988445, 1.44191", \
            "0.350266, 0.459312, 0.520421, 0.618692, 0.781991, 1.05387, 1.50713", \
            "0.438854, 0.549497, 0.61391, 0.713941, 0.878295, 1.15108, 1.60481", \
            "0.555227, 0.689703, 0.758674, 0.860379, 1.02439, 1.29643, 1.74996" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0428478, 0.150759, 0.226409, 0.354454, 0.572334, 0.937324, 1.54618", \
            "0.0423908, 0.150694, 0.226346, 0.354545, 0.572372, 0.937291, 1.54623", \
            "0.0452452, 0.151252, 0.226974, 0.354722, 0.572389, 0.937308, 1.54626", \
            "0.0514339, 0.154944, 0.22944, 0.356286, 0.573213, 0.937486, 1.54622", \
            "0.0651164, 0.162327, 0.235001, 0.360297, 0.575613, 0.9391, 1.54695", \
            "0.0865529, 0.178405, 0.245801, 0.366816, 0.579935, 0.942468, 1.54955", \
            "0.116803, 0.210462, 0.270084, 0.382176, 0.588147, 0.947282, 1.55377" \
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
            "0.15327, 0.263338, 0.331425, 0.443321, 0.630012, 0.940802, 1.45844", \
            "0.194157, 0.304263, 0.372292, 0.484192, 0.670878, 0.981692, 1.49936", \
            "0.227225, 0.337138, 0.405231, 0.517097, 0.703808, 1.01462, 1.53232", \
            "0.276798, 0.386651, 0.45456, 0.566284, 0.752997, 1.06379, 1.58151", \
            "0.344686, 0.454764, 0.52263, 0.634178, 0.820555, 1.1312, 1.64889", \
            "0.432142, 0.543465, 0.611461, 0.722958, 0.90922, 1.21951, 1.73682", \
            "0.542888, 0.657153, 0.725341, 0.837172, 1.02371, 1.33408, 1.85119" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0385042, 0.168136, 0.262944, 0.421499, 0.688049, 1.13267, 1.87373", \
            "0.0382718, 0.168231, 0.262979, 0.421504, 0.688066, 1.13267, 1.87379", \
            "0.0386819, 0.167994, 0.262892, 0.421455, 0.688057, 1.13265, 1.8738", \
            "0.0386955, 0.167691, 0.262523, 0.421101, 0.687888, 1.1326, 1.87379", \
            "0.0400772, 0.16792, 0.262089, 0.420555, 0.687235, 1.13216, 1.87361", \
            "0.0422386, 0.168543, 0.26253, 0.420599, 0.686632, 1.1311, 1.87263", \
            "0.0478642, 0.170628, 0.263844, 0.421572, 0.687489, 1.13124, 1.872" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.162235, 0.271859, 0.333266, 0.431992, 0.595822, 0.868148, 1.32158", \
            "0.204679, 0.314083, 0.37551, 0.47425, 0.638082, 0.910436, 1.36388", \
            "0.236465, 0.345589, 0.406929, 0.505603, 0.669459, 0.941806, 1.39528", \
            "0.283919, 0.392873, 0.454057, 0.5525, 0.716145, 0.988445, 1.44191", \
            "0.350266, 0.459312, 0.520421, 0.618692, 0.781991, 1.05387, 1.50713", \
            "0.438854, 0.548917, 0.610196, 0.708615, 0.871915, 1.14347, 1.59617", \
            "0.555227, 0.667827, 0.729648, 0.828666, 0.992609, 1.26472, 1.71745" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0428478, 0.150759, 0.226409, 0.354454, 0.572334, 0.937324, 1.54613", \
            "0.0423908, 0.150694, 0.226346, 0.354545, 0.572372, 0.937291, 1.54623", \
            "0.0426305, 0.150103, 0.225859, 0.354362, 0.572259, 0.937308, 1.54626", \
            "0.0423241, 0.150003, 0.225456, 0.353595, 0.571675, 0.937014, 1.54617", \
            "0.0434086, 0.149907, 0.224985, 0.352869, 0.570578, 0.935818, 1.54547", \
            "0.0450622, 0.150869, 0.225761, 0.353196, 0.570438, 0.93489, 1.54401", \
            "0.0491379, 0.153195, 0.227864, 0.355299, 0.572183, 0.935987, 1.54385" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00451224;
      rise_capacitance : 0.00451232;
      rise_capacitance_range (0.00450778, 0.00451685);
      fall_capacitance : 0.00451217;
      fall_capacitance_range (0.00450796, 0.00451637);
    }
    pin (A1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00442662;
      rise_capacitance : 0.00442691;
      rise_capacitance_range (0.00436307, 0.00449075);
      fall_capacitance : 0.00442632;
      fall_capacitance_range (0.00436287, 0.00448977);
    }
    pin (S) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00663304;
      rise_capacitance : 0.00663287;
      rise_capacitance_range (0.00580529, 0.00745777);
      fall_capacitance : 0.00663322;
      fall_capacitance_range (0.00580563, 0.00745788);
    }
  }
}
