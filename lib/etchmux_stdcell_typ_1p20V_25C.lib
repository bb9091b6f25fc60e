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
    cell_leakage_power : 265.359;
    leakage_power () {
      value : 205.412;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 252.322;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 290.429;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 240.513;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 241.792;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 326.809;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 288.702;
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
            "0.0882109, 0.159056, 0.202518, 0.273856, 0.392917, 0.591167, 0.921481", \
            "0.121891, 0.193107, 0.236817, 0.308177, 0.427401, 0.625699, 0.956019", \
            "0.146182, 0.218411, 0.26226, 0.33364, 0.45286, 0.651239, 0.981576", \
            "0.183044, 0.25769, 0.301483, 0.373133, 0.492402, 0.690842, 1.0212", \
            "0.235576, 0.315446, 0.359463, 0.431052, 0.550386, 0.748864, 1.07933", \
            "0.30586, 0.396618, 0.441541, 0.513325, 0.632527, 0.830949, 1.16143", \
            "0.395881, 0.507111, 0.55548, 0.628557, 0.748344, 0.946964, 1.27738" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240815, 0.108629, 0.169833, 0.272152, 0.444519, 0.732239, 1.21177", \
            "0.0253074, 0.108415, 0.169775, 0.272356, 0.444652, 0.732298, 1.21178", \
            "0.0266611, 0.109233, 0.170267, 0.272643, 0.444773, 0.732348, 1.21179", \
            "0.0301308, 0.111167, 0.171189, 0.273101, 0.445191, 0.732599, 1.21187", \
            "0.0367178, 0.114356, 0.173176, 0.274152, 0.445913, 0.733156, 1.21215", \
            "0.0490182, 0.123073, 0.178844, 0.2772, 0.447239, 0.734101, 1.21297", \
            "0.0684554, 0.143692, 0.193503, 0.286483, 0.452454, 0.73704, 1.21478" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10192, 0.170139, 0.20733, 0.266528, 0.364489, 0.527257, 0.79818", \
            "0.135785, 0.204337, 0.241615, 0.300975, 0.399014, 0.561806, 0.832778", \
            "0.160806, 0.230691, 0.268219, 0.32772, 0.425816, 0.588645, 0.859615", \
            "0.198366, 0.271033, 0.309106, 0.368922, 0.467263, 0.63019, 0.901163", \
            "0.250509, 0.328688, 0.367574, 0.427925, 0.526569, 0.68977, 0.960922", \
            "0.3193, 0.407559, 0.44823, 0.509606, 0.608494, 0.771768, 1.04315", \
            "0.406006, 0.512531, 0.557543, 0.621948, 0.722411, 0.886155, 1.15755" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268426, 0.0924802, 0.137744, 0.214594, 0.34555, 0.565223, 0.932101", \
            "0.0277826, 0.0927198, 0.137967, 0.214753, 0.34561, 0.565265, 0.932073", \
            "0.0292124, 0.0937624, 0.138629, 0.215114, 0.345818, 0.565314, 0.932104", \
            "0.0326764, 0.0968372, 0.140776, 0.21667, 0.346641, 0.565681, 0.932278", \
            "0.0393368, 0.101985, 0.14462, 0.219196, 0.348422, 0.566699, 0.932894", \
            "0.0512724, 0.112058, 0.152442, 0.224481, 0.351337, 0.568581, 0.934489", \
            "0.0705662, 0.132916, 0.170456, 0.237878, 0.35991, 0.57325, 0.937133" \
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
            "0.0860344, 0.156417, 0.200009, 0.271212, 0.390262, 0.5885, 0.918791", \
            "0.120683, 0.191694, 0.235376, 0.306702, 0.425895, 0.624157, 0.954458", \
            "0.145302, 0.217374, 0.261208, 0.332617, 0.451824, 0.650176, 0.980489", \
            "0.182517, 0.257068, 0.300834, 0.372512, 0.491804, 0.690249, 1.02059", \
            "0.235169, 0.314997, 0.35902, 0.430639, 0.550011, 0.748529, 1.07901", \
            "0.305301, 0.396183, 0.441097, 0.512893, 0.632143, 0.830612, 1.16114", \
            "0.395478, 0.506579, 0.554921, 0.627975, 0.747785, 0.946452, 1.27692" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235462, 0.108373, 0.169601, 0.272286, 0.444686, 0.732307, 1.21176", \
            "0.0249123, 0.108334, 0.169806, 0.272341, 0.444642, 0.732306, 1.2118", \
            "0.0263791, 0.109284, 0.170324, 0.27269, 0.444807, 0.73237, 1.21181", \
            "0.0300953, 0.111121, 0.171243, 0.273224, 0.445299, 0.732686, 1.21192", \
            "0.0368522, 0.114365, 0.173226, 0.274261, 0.446069, 0.733301, 1.21227", \
            "0.0491354, 0.12314, 0.178876, 0.277286, 0.447398, 0.734287, 1.21316", \
            "0.0689017, 0.14382, 0.193513, 0.28656, 0.452576, 0.737228, 1.21499" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104745, 0.172921, 0.210052, 0.269233, 0.367191, 0.529936, 0.800868", \
            "0.137971, 0.206599, 0.243847, 0.303195, 0.401192, 0.563969, 0.834912", \
            "0.162675, 0.232639, 0.270178, 0.329657, 0.427742, 0.590557, 0.861501", \
            "0.19985, 0.272551, 0.310653, 0.370516, 0.468894, 0.631825, 0.902788", \
            "0.251548, 0.329692, 0.368604, 0.429018, 0.527753, 0.69105, 0.962246", \
            "0.320047, 0.408145, 0.448807, 0.510206, 0.60917, 0.77256, 1.04408", \
            "0.406503, 0.51277, 0.557727, 0.622106, 0.722596, 0.886411, 1.15792" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027039, 0.0928839, 0.137774, 0.214661, 0.345591, 0.565295, 0.932111", \
            "0.027837, 0.0927231, 0.138014, 0.214741, 0.345641, 0.565278, 0.932134", \
            "0.0293523, 0.0938088, 0.138739, 0.215153, 0.345853, 0.565329, 0.932153", \
            "0.0325, 0.0970722, 0.140935, 0.21687, 0.346802, 0.565783, 0.932352", \
            "0.039133, 0.102048, 0.144798, 0.21949, 0.348746, 0.567002, 0.933111", \
            "0.0509395, 0.112029, 0.152486, 0.224637, 0.351739, 0.569019, 0.934918", \
            "0.0703273, 0.132793, 0.170287, 0.237881, 0.360115, 0.573602, 0.937593" \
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
            "0.070853, 0.141593, 0.185025, 0.256277, 0.375299, 0.57352, 0.903825", \
            "0.105796, 0.177691, 0.221246, 0.29266, 0.411804, 0.610077, 0.940384", \
            "0.129639, 0.203418, 0.247242, 0.318689, 0.437809, 0.6361, 0.966403", \
            "0.164132, 0.242429, 0.286274, 0.357751, 0.476959, 0.675284, 1.00559", \
            "0.211245, 0.298628, 0.342536, 0.413775, 0.532908, 0.731208, 1.06156", \
            "0.274065, 0.377409, 0.422692, 0.493878, 0.61247, 0.810449, 1.14065", \
            "0.35727, 0.484506, 0.535385, 0.608623, 0.727488, 0.925366, 1.25518" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229405, 0.108514, 0.169791, 0.272059, 0.444579, 0.732224, 1.21178", \
            "0.026208, 0.108969, 0.169831, 0.272458, 0.444753, 0.732319, 1.21177", \
            "0.030432, 0.110535, 0.170631, 0.272858, 0.444995, 0.732409, 1.21179", \
            "0.0375707, 0.112784, 0.172481, 0.273754, 0.445517, 0.732823, 1.21199", \
            "0.0483226, 0.119335, 0.17616, 0.275547, 0.44668, 0.733791, 1.21258", \
            "0.0640758, 0.13443, 0.185459, 0.280498, 0.448885, 0.735173, 1.21377", \
            "0.086736, 0.164855, 0.209083, 0.295582, 0.457003, 0.739561, 1.21642" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0855996, 0.153841, 0.191008, 0.25019, 0.348141, 0.5109, 0.781818", \
            "0.117724, 0.186711, 0.223996, 0.28338, 0.381375, 0.544157, 0.815129", \
            "0.141983, 0.212744, 0.250383, 0.309886, 0.40799, 0.570774, 0.841742", \
            "0.177114, 0.251852, 0.289961, 0.349887, 0.448287, 0.611212, 0.882127", \
            "0.223842, 0.306483, 0.345361, 0.405597, 0.50411, 0.667317, 0.938484", \
            "0.283785, 0.38012, 0.421001, 0.481933, 0.580233, 0.743166, 1.01446", \
            "0.359549, 0.476475, 0.522767, 0.587114, 0.686636, 0.849504, 1.12033" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261435, 0.0922566, 0.137639, 0.214553, 0.345539, 0.56522, 0.932102", \
            "0.0275883, 0.092725, 0.138007, 0.214746, 0.345557, 0.56526, 0.932067", \
            "0.0309089, 0.0945489, 0.13932, 0.215509, 0.346014, 0.5654, 0.932061", \
            "0.0375531, 0.0988625, 0.14216, 0.217639, 0.347378, 0.566126, 0.932434", \
            "0.0484057, 0.106193, 0.147574, 0.221071, 0.349621, 0.567826, 0.933614", \
            "0.0635046, 0.12097, 0.158914, 0.228132, 0.353305, 0.570318, 0.935951", \
            "0.0865588, 0.150136, 0.183774, 0.246113, 0.364524, 0.576117, 0.939202" \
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
            "0.0980113, 0.16852, 0.212031, 0.283466, 0.402615, 0.600939, 0.931283", \
            "0.133274, 0.203669, 0.24718, 0.318649, 0.4378, 0.636133, 0.966489", \
            "0.15763, 0.227903, 0.27131, 0.342736, 0.461848, 0.660184, 0.990584", \
            "0.191284, 0.261708, 0.30506, 0.376285, 0.495296, 0.693557, 1.02393", \
            "0.235348, 0.306319, 0.349651, 0.420806, 0.539707, 0.73778, 1.06801", \
            "0.291884, 0.377409, 0.422692, 0.493878, 0.61247, 0.810449, 1.14065", \
            "0.362088, 0.484506, 0.535385, 0.608623, 0.727488, 0.925366, 1.25518" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243674, 0.108514, 0.169791, 0.272302, 0.444666, 0.732296, 1.21178", \
            "0.026208, 0.108969, 0.169831, 0.272458, 0.444753, 0.732319, 1.21177", \
            "0.030432, 0.110535, 0.170631, 0.272858, 0.444995, 0.732409, 1.21179", \
            "0.0375707, 0.112784, 0.172481, 0.273754, 0.445517, 0.732823, 1.21199", \
            "0.0483226, 0.119335, 0.17616, 0.275547, 0.44668, 0.733791, 1.21258", \
            "0.0640758, 0.13443, 0.185459, 0.280498, 0.448885, 0.735173, 1.21377", \
            "0.086736, 0.164855, 0.209083, 0.295582, 0.457003, 0.739561, 1.21642" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104592, 0.172634, 0.209842, 0.269067, 0.367063, 0.529854, 0.800818", \
            "0.140039, 0.207785, 0.244905, 0.304137, 0.402175, 0.564984, 0.835967", \
            "0.163507, 0.231056, 0.26814, 0.327224, 0.425128, 0.587906, 0.85888", \
            "0.19642, 0.264061, 0.301018, 0.360065, 0.457694, 0.620227, 0.891127", \
            "0.240883, 0.308883, 0.345948, 0.405597, 0.50411, 0.667317, 0.938484", \
            "0.299829, 0.38012, 0.421001, 0.481933, 0.580233, 0.743166, 1.01446", \
            "0.376007, 0.476475, 0.522767, 0.587114, 0.686636, 0.849504, 1.12033" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271186, 0.0926293, 0.137771, 0.214627, 0.345586, 0.565267, 0.932136", \
            "0.0275883, 0.092725, 0.138007, 0.214746, 0.345557, 0.56526, 0.932134", \
            "0.0309089, 0.0945489, 0.13932, 0.215509, 0.346014, 0.5654, 0.932106", \
            "0.0375531, 0.0988625, 0.14216, 0.217639, 0.347378, 0.566126, 0.932434", \
            "0.0484057, 0.106193, 0.147574, 0.221071, 0.349621, 0.567826, 0.933614", \
            "0.0635046, 0.12097, 0.158914, 0.228132, 0.353305, 0.570318, 0.935951", \
            "0.0865588, 0.150136, 0.183774, 0.246113, 0.364524, 0.576117, 0.939202" \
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
            "0.0980113, 0.16852, 0.212031, 0.283466, 0.402615, 0.600939, 0.931283", \
            "0.133274, 0.203669, 0.24718, 0.318649, 0.4378, 0.636133, 0.966489", \
            "0.15763, 0.227903, 0.27131, 0.342736, 0.461848, 0.660184, 0.990584", \
            "0.191284, 0.261708, 0.30506, 0.376285, 0.495296, 0.693557, 1.02393", \
            "0.235348, 0.306319, 0.349651, 0.420806, 0.539707, 0.73778, 1.06801", \
            "0.291884, 0.364202, 0.407688, 0.479004, 0.597954, 0.795974, 1.12597", \
            "0.362088, 0.437449, 0.481397, 0.553161, 0.672671, 0.871169, 1.20141" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243674, 0.108199, 0.169573, 0.272302, 0.444666, 0.732296, 1.21163", \
            "0.0242785, 0.108076, 0.169538, 0.2723, 0.444669, 0.732295, 1.21177", \
            "0.0245001, 0.108264, 0.169242, 0.271924, 0.444546, 0.732179, 1.21176", \
            "0.0247868, 0.108267, 0.169413, 0.271746, 0.444133, 0.732076, 1.21171", \
            "0.0260056, 0.108463, 0.169221, 0.271657, 0.443736, 0.731534, 1.21125", \
            "0.0285578, 0.109109, 0.17021, 0.271964, 0.443952, 0.731336, 1.21064", \
            "0.0336761, 0.111365, 0.171658, 0.273873, 0.445605, 0.732516, 1.21111" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104592, 0.172634, 0.209842, 0.269067, 0.367063, 0.529854, 0.800818", \
            "0.140039, 0.207785, 0.244905, 0.304137, 0.402175, 0.564984, 0.835967", \
            "0.163507, 0.231056, 0.26814, 0.327224, 0.425128, 0.587906, 0.85888", \
            "0.19642, 0.264061, 0.301018, 0.360065, 0.457694, 0.620227, 0.891127", \
            "0.240883, 0.308883, 0.345948, 0.404966, 0.502567, 0.66487, 0.935403", \
            "0.299829, 0.368806, 0.406135, 0.465395, 0.56328, 0.725709, 0.996137", \
            "0.376007, 0.447628, 0.485557, 0.545665, 0.644695, 0.808429, 1.07974" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271186, 0.0926293, 0.137771, 0.214627, 0.345586, 0.565267, 0.932136", \
            "0.0267202, 0.0920001, 0.137459, 0.214402, 0.345395, 0.565228, 0.932134", \
            "0.0266546, 0.0919171, 0.137112, 0.214162, 0.345201, 0.565089, 0.932106", \
            "0.0269194, 0.0917271, 0.137015, 0.213592, 0.344467, 0.564428, 0.931715", \
            "0.0273843, 0.092706, 0.1371, 0.213574, 0.344134, 0.563771, 0.930694", \
            "0.0293725, 0.0937708, 0.138074, 0.214403, 0.344876, 0.563934, 0.93027", \
            "0.0331474, 0.0961972, 0.140582, 0.217285, 0.348091, 0.566967, 0.932312" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00469007;
      rise_capacitance : 0.00469011;
      rise_capacitance_range (0.00468555, 0.00469467);
      fall_capacitance : 0.00469003;
      fall_capacitance_range (0.00468561, 0.00469446);
    }
    pin (A1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00460395;
      rise_capacitance : 0.00460421;
      rise_capacitance_range (0.00454032, 0.00466811);
      fall_capacitance : 0.00460369;
      fall_capacitance_range (0.00454019, 0.00466719);
    }
    pin (S) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00687679;
      rise_capacitance : 0.00687674;
      rise_capacitance_range (0.00599198, 0.00775863);
      fall_capacitance : 0.00687683;
      fall_capacitance_range (0.00599204, 0.0077588);
    }
  }
}
