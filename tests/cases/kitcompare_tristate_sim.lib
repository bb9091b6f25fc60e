/* Made-up figures for tests/test_kitcompare.tcl, written by tests/cases/kitcompare_tristate_libs.tcl; none simulated. */
library (kitcompare_tristate_sim) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (etchmux_einv_2) {
    area : 16.3296;
    cell_leakage_power : 30.0208;
    leakage_power () {
      value : 31.5;
      when : "!A&!TE_B&Z";
    }
    leakage_power () {
      value : 12.25;
      when : "A&!TE_B&!Z";
    }
    leakage_power () {
      value : 47.75;
      when : "!A&TE_B&!Z";
    }
    leakage_power () {
      value : 20.5;
      when : "!A&TE_B&Z";
    }
    leakage_power () {
      value : 8.125;
      when : "A&TE_B&!Z";
    }
    leakage_power () {
      value : 60;
      when : "A&TE_B&Z";
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.0243, 0.1139, 0.1763, 0.2795, 0.4523, 0.7403, 1.2203", \
          "0.0633, 0.1529, 0.2153, 0.3185, 0.4913, 0.7793, 1.2593", \
          "0.102, 0.1916, 0.254, 0.3572, 0.53, 0.818, 1.298", \
          "0.1797, 0.2693, 0.3317, 0.4349, 0.6077, 0.8957, 1.3757", \
          "0.3354, 0.425, 0.4874, 0.5906, 0.7634, 1.0514, 1.5314", \
          "0.6465, 0.7361, 0.7985, 0.9017, 1.0745, 1.3625, 1.8425", \
          "1.2687, 1.3583, 1.4207, 1.5239, 1.6967, 1.9847, 2.4647" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.0253, 0.1149, 0.1773, 0.2805, 0.4533, 0.7413, 1.2213", \
          "0.0643, 0.1539, 0.2163, 0.3195, 0.4923, 0.7803, 1.2603", \
          "0.103, 0.1926, 0.255, 0.3582, 0.531, 0.819, 1.299", \
          "0.1807, 0.2703, 0.3327, 0.4359, 0.6087, 0.8967, 1.3767", \
          "0.3364, 0.426, 0.4884, 0.5916, 0.7644, 1.0524, 1.5324", \
          "0.6475, 0.7371, 0.7995, 0.9027, 1.0755, 1.3635, 1.8435", \
          "1.2697, 1.3593, 1.4217, 1.5249, 1.6977, 1.9857, 2.4657" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.0263, 0.1159, 0.1783, 0.2815, 0.4543, 0.7423, 1.2223", \
          "0.0653, 0.1549, 0.2173, 0.3205, 0.4933, 0.7813, 1.2613", \
          "0.104, 0.1936, 0.256, 0.3592, 0.532, 0.82, 1.3", \
          "0.1817, 0.2713, 0.3337, 0.4369, 0.6097, 0.8977, 1.3777", \
          "0.3374, 0.427, 0.4894, 0.5926, 0.7654, 1.0534, 1.5334", \
          "0.6485, 0.7381, 0.8005, 0.9037, 1.0765, 1.3645, 1.8445", \
          "1.2707, 1.3603, 1.4227, 1.5259, 1.6987, 1.9867, 2.4667" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.0273, 0.1169, 0.1793, 0.2825, 0.4553, 0.7433, 1.2233", \
          "0.0663, 0.1559, 0.2183, 0.3215, 0.4943, 0.7823, 1.2623", \
          "0.105, 0.1946, 0.257, 0.3602, 0.533, 0.821, 1.301", \
          "0.1827, 0.2723, 0.3347, 0.4379, 0.6107, 0.8987, 1.3787", \
          "0.3384, 0.428, 0.4904, 0.5936, 0.7664, 1.0544, 1.5344", \
          "0.6495, 0.7391, 0.8015, 0.9047, 1.0775, 1.3655, 1.8455", \
          "1.2717, 1.3613, 1.4237, 1.5269, 1.6997, 1.9877, 2.4677" \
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
          "0.0343, 0.1239, 0.1863, 0.2895, 0.4623, 0.7503, 1.2303", \
          "0.0733, 0.1629, 0.2253, 0.3285, 0.5013, 0.7893, 1.2693", \
          "0.112, 0.2016, 0.264, 0.3672, 0.54, 0.828, 1.308", \
          "0.1897, 0.2793, 0.3417, 0.4449, 0.6177, 0.9057, 1.3857", \
          "0.3454, 0.435, 0.4974, 0.6006, 0.7734, 1.0614, 1.5414", \
          "0.6565, 0.7461, 0.8085, 0.9117, 1.0845, 1.3725, 1.8525", \
          "1.2787, 1.3683, 1.4307, 1.5339, 1.7067, 1.9947, 2.4747" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.0353, 0.1249, 0.1873, 0.2905, 0.4633, 0.7513, 1.2313", \
          "0.0743, 0.1639, 0.2263, 0.3295, 0.5023, 0.7903, 1.2703", \
          "0.113, 0.2026, 0.265, 0.3682, 0.541, 0.829, 1.309", \
          "0.1907, 0.2803, 0.3427, 0.4459, 0.6187, 0.9067, 1.3867", \
          "0.3464, 0.436, 0.4984, 0.6016, 0.7744, 1.0624, 1.5424", \
          "0.6575, 0.7471, 0.8095, 0.9127, 1.0855, 1.3735, 1.8535", \
          "1.2797, 1.3693, 1.4317, 1.5349, 1.7077, 1.9957, 2.4757" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.0363, 0.1259, 0.1883, 0.2915, 0.4643, 0.7523, 1.2323", \
          "0.0753, 0.1649, 0.2273, 0.3305, 0.5033, 0.7913, 1.2713", \
          "0.114, 0.2036, 0.266, 0.3692, 0.542, 0.83, 1.31", \
          "0.1917, 0.2813, 0.3437, 0.4469, 0.6197, 0.9077, 1.3877", \
          "0.3474, 0.437, 0.4994, 0.6026, 0.7754, 1.0634, 1.5434", \
          "0.6585, 0.7481, 0.8105, 0.9137, 1.0865, 1.3745, 1.8545", \
          "1.2807, 1.3703, 1.4327, 1.5359, 1.7087, 1.9967, 2.4767" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.0373, 0.1269, 0.1893, 0.2925, 0.4653, 0.7533, 1.2333", \
          "0.0763, 0.1659, 0.2283, 0.3315, 0.5043, 0.7923, 1.2723", \
          "0.115, 0.2046, 0.267, 0.3702, 0.543, 0.831, 1.311", \
          "0.1927, 0.2823, 0.3447, 0.4479, 0.6207, 0.9087, 1.3887", \
          "0.3484, 0.438, 0.5004, 0.6036, 0.7764, 1.0644, 1.5444", \
          "0.6595, 0.7491, 0.8115, 0.9147, 1.0875, 1.3755, 1.8555", \
          "1.2817, 1.3713, 1.4337, 1.5369, 1.7097, 1.9977, 2.4777" \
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
          "0.0403, 0.0403, 0.0403, 0.0403, 0.0403, 0.0403, 0.0403", \
          "0.0793, 0.0793, 0.0793, 0.0793, 0.0793, 0.0793, 0.0793", \
          "0.118, 0.118, 0.118, 0.118, 0.118, 0.118, 0.118", \
          "0.1957, 0.1957, 0.1957, 0.1957, 0.1957, 0.1957, 0.1957", \
          "0.3514, 0.3514, 0.3514, 0.3514, 0.3514, 0.3514, 0.3514", \
          "0.6625, 0.6625, 0.6625, 0.6625, 0.6625, 0.6625, 0.6625", \
          "1.2847, 1.2847, 1.2847, 1.2847, 1.2847, 1.2847, 1.2847" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.0413, 0.0413, 0.0413, 0.0413, 0.0413, 0.0413, 0.0413", \
          "0.0803, 0.0803, 0.0803, 0.0803, 0.0803, 0.0803, 0.0803", \
          "0.119, 0.119, 0.119, 0.119, 0.119, 0.119, 0.119", \
          "0.1967, 0.1967, 0.1967, 0.1967, 0.1967, 0.1967, 0.1967", \
          "0.3524, 0.3524, 0.3524, 0.3524, 0.3524, 0.3524, 0.3524", \
          "0.6635, 0.6635, 0.6635, 0.6635, 0.6635, 0.6635, 0.6635", \
          "1.2857, 1.2857, 1.2857, 1.2857, 1.2857, 1.2857, 1.2857" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00245;
      rise_capacitance : 0.0025;
      rise_capacitance_range (0.0021, 0.0029);
      fall_capacitance : 0.0024;
      fall_capacitance_range (0.002, 0.0028);
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00455;
      rise_capacitance : 0.0045;
      rise_capacitance_range (0.004, 0.005);
      fall_capacitance : 0.0046;
      fall_capacitance_range (0.0041, 0.0051);
    }
  }
  cell (sg13g2_einvn_2) {
    area : 16.3296;
    cell_leakage_power : 179.375;
    leakage_power () {
      value : 201;
      when : "!A&!TE_B&Z";
    }
    leakage_power () {
      value : 279;
      when : "A&!TE_B&!Z";
    }
    leakage_power () {
      value : 90.5;
      when : "!A&TE_B&!Z";
    }
    leakage_power () {
      value : 95.5;
      when : "!A&TE_B&Z";
    }
    leakage_power () {
      value : 300.25;
      when : "A&TE_B&!Z";
    }
    leakage_power () {
      value : 110;
      when : "A&TE_B&Z";
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.1243, 0.2139, 0.2763, 0.3795, 0.5523, 0.8403, 1.3203", \
          "0.1633, 0.2529, 0.3153, 0.4185, 0.5913, 0.8793, 1.3593", \
          "0.202, 0.2916, 0.354, 0.4572, 0.63, 0.918, 1.398", \
          "0.2797, 0.3693, 0.4317, 0.5349, 0.7077, 0.9957, 1.4757", \
          "0.4354, 0.525, 0.5874, 0.6906, 0.8634, 1.1514, 1.6314", \
          "0.7465, 0.8361, 0.8985, 1.0017, 1.1745, 1.4625, 1.9425", \
          "1.3687, 1.4583, 1.5207, 1.6239, 1.7967, 2.0847, 2.5647" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.1253, 0.2149, 0.2773, 0.3805, 0.5533, 0.8413, 1.3213", \
          "0.1643, 0.2539, 0.3163, 0.4195, 0.5923, 0.8803, 1.3603", \
          "0.203, 0.2926, 0.355, 0.4582, 0.631, 0.919, 1.399", \
          "0.2807, 0.3703, 0.4327, 0.5359, 0.7087, 0.9967, 1.4767", \
          "0.4364, 0.526, 0.5884, 0.6916, 0.8644, 1.1524, 1.6324", \
          "0.7475, 0.8371, 0.8995, 1.0027, 1.1755, 1.4635, 1.9435", \
          "1.3697, 1.4593, 1.5217, 1.6249, 1.7977, 2.0857, 2.5657" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.1263, 0.2159, 0.2783, 0.3815, 0.5543, 0.8423, 1.3223", \
          "0.1653, 0.2549, 0.3173, 0.4205, 0.5933, 0.8813, 1.3613", \
          "0.204, 0.2936, 0.356, 0.4592, 0.632, 0.92, 1.4", \
          "0.2817, 0.3713, 0.4337, 0.5369, 0.7097, 0.9977, 1.4777", \
          "0.4374, 0.527, 0.5894, 0.6926, 0.8654, 1.1534, 1.6334", \
          "0.7485, 0.8381, 0.9005, 1.0037, 1.1765, 1.4645, 1.9445", \
          "1.3707, 1.4603, 1.5227, 1.6259, 1.7987, 2.0867, 2.5667" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.1273, 0.2169, 0.2793, 0.3825, 0.5553, 0.8433, 1.3233", \
          "0.1663, 0.2559, 0.3183, 0.4215, 0.5943, 0.8823, 1.3623", \
          "0.205, 0.2946, 0.357, 0.4602, 0.633, 0.921, 1.401", \
          "0.2827, 0.3723, 0.4347, 0.5379, 0.7107, 0.9987, 1.4787", \
          "0.4384, 0.528, 0.5904, 0.6936, 0.8664, 1.1544, 1.6344", \
          "0.7495, 0.8391, 0.9015, 1.0047, 1.1775, 1.4655, 1.9455", \
          "1.3717, 1.4613, 1.5237, 1.6269, 1.7997, 2.0877, 2.5677" \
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
          "0.1343, 0.2239, 0.2863, 0.3895, 0.5623, 0.8503, 1.3303", \
          "0.1733, 0.2629, 0.3253, 0.4285, 0.6013, 0.8893, 1.3693", \
          "0.212, 0.3016, 0.364, 0.4672, 0.64, 0.928, 1.408", \
          "0.2897, 0.3793, 0.4417, 0.5449, 0.7177, 1.0057, 1.4857", \
          "0.4454, 0.535, 0.5974, 0.7006, 0.8734, 1.1614, 1.6414", \
          "0.7565, 0.8461, 0.9085, 1.0117, 1.1845, 1.4725, 1.9525", \
          "1.3787, 1.4683, 1.5307, 1.6339, 1.8067, 2.0947, 2.5747" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.1353, 0.2249, 0.2873, 0.3905, 0.5633, 0.8513, 1.3313", \
          "0.1743, 0.2639, 0.3263, 0.4295, 0.6023, 0.8903, 1.3703", \
          "0.213, 0.3026, 0.365, 0.4682, 0.641, 0.929, 1.409", \
          "0.2907, 0.3803, 0.4427, 0.5459, 0.7187, 1.0067, 1.4867", \
          "0.4464, 0.536, 0.5984, 0.7016, 0.8744, 1.1624, 1.6424", \
          "0.7575, 0.8471, 0.9095, 1.0127, 1.1855, 1.4735, 1.9535", \
          "1.3797, 1.4693, 1.5317, 1.6349, 1.8077, 2.0957, 2.5757" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.1363, 0.2259, 0.2883, 0.3915, 0.5643, 0.8523, 1.3323", \
          "0.1753, 0.2649, 0.3273, 0.4305, 0.6033, 0.8913, 1.3713", \
          "0.214, 0.3036, 0.366, 0.4692, 0.642, 0.93, 1.41", \
          "0.2917, 0.3813, 0.4437, 0.5469, 0.7197, 1.0077, 1.4877", \
          "0.4474, 0.537, 0.5994, 0.7026, 0.8754, 1.1634, 1.6434", \
          "0.7585, 0.8481, 0.9105, 1.0137, 1.1865, 1.4745, 1.9545", \
          "1.3807, 1.4703, 1.5327, 1.6359, 1.8087, 2.0967, 2.5767" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.1373, 0.2269, 0.2893, 0.3925, 0.5653, 0.8533, 1.3333", \
          "0.1763, 0.2659, 0.3283, 0.4315, 0.6043, 0.8923, 1.3723", \
          "0.215, 0.3046, 0.367, 0.4702, 0.643, 0.931, 1.411", \
          "0.2927, 0.3823, 0.4447, 0.5479, 0.7207, 1.0087, 1.4887", \
          "0.4484, 0.538, 0.6004, 0.7036, 0.8764, 1.1644, 1.6444", \
          "0.7595, 0.8491, 0.9115, 1.0147, 1.1875, 1.4755, 1.9555", \
          "1.3817, 1.4713, 1.5337, 1.6369, 1.8097, 2.0977, 2.5777" \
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
          "0.1403, 0.1403, 0.1403, 0.1403, 0.1403, 0.1403, 0.1403", \
          "0.1793, 0.1793, 0.1793, 0.1793, 0.1793, 0.1793, 0.1793", \
          "0.218, 0.218, 0.218, 0.218, 0.218, 0.218, 0.218", \
          "0.2957, 0.2957, 0.2957, 0.2957, 0.2957, 0.2957, 0.2957", \
          "0.4514, 0.4514, 0.4514, 0.4514, 0.4514, 0.4514, 0.4514", \
          "0.7625, 0.7625, 0.7625, 0.7625, 0.7625, 0.7625, 0.7625", \
          "1.3847, 1.3847, 1.3847, 1.3847, 1.3847, 1.3847, 1.3847" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.1413, 0.1413, 0.1413, 0.1413, 0.1413, 0.1413, 0.1413", \
          "0.1803, 0.1803, 0.1803, 0.1803, 0.1803, 0.1803, 0.1803", \
          "0.219, 0.219, 0.219, 0.219, 0.219, 0.219, 0.219", \
          "0.2967, 0.2967, 0.2967, 0.2967, 0.2967, 0.2967, 0.2967", \
          "0.4524, 0.4524, 0.4524, 0.4524, 0.4524, 0.4524, 0.4524", \
          "0.7635, 0.7635, 0.7635, 0.7635, 0.7635, 0.7635, 0.7635", \
          "1.3857, 1.3857, 1.3857, 1.3857, 1.3857, 1.3857, 1.3857" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0049;
      rise_capacitance : 0.005;
      rise_capacitance_range (0.003, 0.006);
      fall_capacitance : 0.0048;
      fall_capacitance_range (0.0029, 0.0058);
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0056;
      rise_capacitance : 0.006;
      rise_capacitance_range (0.0055, 0.0065);
      fall_capacitance : 0.0052;
      fall_capacitance_range (0.0047, 0.0057);
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 16.3296;
    cell_leakage_power : 215;
    leakage_power () {
      value : 330;
      when : "!A&!TE_B&!Z";
    }
    leakage_power () {
      value : 290;
      when : "A&!TE_B&Z";
    }
    leakage_power () {
      value : 140;
      when : "!A&TE_B&!Z";
    }
    leakage_power () {
      value : 150;
      when : "!A&TE_B&Z";
    }
    leakage_power () {
      value : 185;
      when : "A&TE_B&!Z";
    }
    leakage_power () {
      value : 195;
      when : "A&TE_B&Z";
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.2243, 0.3139, 0.3763, 0.4795, 0.6523, 0.9403, 1.4203", \
          "0.2633, 0.3529, 0.4153, 0.5185, 0.6913, 0.9793, 1.4593", \
          "0.302, 0.3916, 0.454, 0.5572, 0.73, 1.018, 1.498", \
          "0.3797, 0.4693, 0.5317, 0.6349, 0.8077, 1.0957, 1.5757", \
          "0.5354, 0.625, 0.6874, 0.7906, 0.9634, 1.2514, 1.7314", \
          "0.8465, 0.9361, 0.9985, 1.1017, 1.2745, 1.5625, 2.0425", \
          "1.4687, 1.5583, 1.6207, 1.7239, 1.8967, 2.1847, 2.6647" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.2253, 0.3149, 0.3773, 0.4805, 0.6533, 0.9413, 1.4213", \
          "0.2643, 0.3539, 0.4163, 0.5195, 0.6923, 0.9803, 1.4603", \
          "0.303, 0.3926, 0.455, 0.5582, 0.731, 1.019, 1.499", \
          "0.3807, 0.4703, 0.5327, 0.6359, 0.8087, 1.0967, 1.5767", \
          "0.5364, 0.626, 0.6884, 0.7916, 0.9644, 1.2524, 1.7324", \
          "0.8475, 0.9371, 0.9995, 1.1027, 1.2755, 1.5635, 2.0435", \
          "1.4697, 1.5593, 1.6217, 1.7249, 1.8977, 2.1857, 2.6657" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.2263, 0.3159, 0.3783, 0.4815, 0.6543, 0.9423, 1.4223", \
          "0.2653, 0.3549, 0.4173, 0.5205, 0.6933, 0.9813, 1.4613", \
          "0.304, 0.3936, 0.456, 0.5592, 0.732, 1.02, 1.5", \
          "0.3817, 0.4713, 0.5337, 0.6369, 0.8097, 1.0977, 1.5777", \
          "0.5374, 0.627, 0.6894, 0.7926, 0.9654, 1.2534, 1.7334", \
          "0.8485, 0.9381, 1.0005, 1.1037, 1.2765, 1.5645, 2.0445", \
          "1.4707, 1.5603, 1.6227, 1.7259, 1.8987, 2.1867, 2.6667" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.2273, 0.3169, 0.3793, 0.4825, 0.6553, 0.9433, 1.4233", \
          "0.2663, 0.3559, 0.4183, 0.5215, 0.6943, 0.9823, 1.4623", \
          "0.305, 0.3946, 0.457, 0.5602, 0.733, 1.021, 1.501", \
          "0.3827, 0.4723, 0.5347, 0.6379, 0.8107, 1.0987, 1.5787", \
          "0.5384, 0.628, 0.6904, 0.7936, 0.9664, 1.2544, 1.7344", \
          "0.8495, 0.9391, 1.0015, 1.1047, 1.2775, 1.5655, 2.0455", \
          "1.4717, 1.5613, 1.6237, 1.7269, 1.8997, 2.1877, 2.6677" \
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
          "0.2343, 0.3239, 0.3863, 0.4895, 0.6623, 0.9503, 1.4303", \
          "0.2733, 0.3629, 0.4253, 0.5285, 0.7013, 0.9893, 1.4693", \
          "0.312, 0.4016, 0.464, 0.5672, 0.74, 1.028, 1.508", \
          "0.3897, 0.4793, 0.5417, 0.6449, 0.8177, 1.1057, 1.5857", \
          "0.5454, 0.635, 0.6974, 0.8006, 0.9734, 1.2614, 1.7414", \
          "0.8565, 0.9461, 1.0085, 1.1117, 1.2845, 1.5725, 2.0525", \
          "1.4787, 1.5683, 1.6307, 1.7339, 1.9067, 2.1947, 2.6747" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.2353, 0.3249, 0.3873, 0.4905, 0.6633, 0.9513, 1.4313", \
          "0.2743, 0.3639, 0.4263, 0.5295, 0.7023, 0.9903, 1.4703", \
          "0.313, 0.4026, 0.465, 0.5682, 0.741, 1.029, 1.509", \
          "0.3907, 0.4803, 0.5427, 0.6459, 0.8187, 1.1067, 1.5867", \
          "0.5464, 0.636, 0.6984, 0.8016, 0.9744, 1.2624, 1.7424", \
          "0.8575, 0.9471, 1.0095, 1.1127, 1.2855, 1.5735, 2.0535", \
          "1.4797, 1.5693, 1.6317, 1.7349, 1.9077, 2.1957, 2.6757" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.2363, 0.3259, 0.3883, 0.4915, 0.6643, 0.9523, 1.4323", \
          "0.2753, 0.3649, 0.4273, 0.5305, 0.7033, 0.9913, 1.4713", \
          "0.314, 0.4036, 0.466, 0.5692, 0.742, 1.03, 1.51", \
          "0.3917, 0.4813, 0.5437, 0.6469, 0.8197, 1.1077, 1.5877", \
          "0.5474, 0.637, 0.6994, 0.8026, 0.9754, 1.2634, 1.7434", \
          "0.8585, 0.9481, 1.0105, 1.1137, 1.2865, 1.5745, 2.0545", \
          "1.4807, 1.5703, 1.6327, 1.7359, 1.9087, 2.1967, 2.6767" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.2373, 0.3269, 0.3893, 0.4925, 0.6653, 0.9533, 1.4333", \
          "0.2763, 0.3659, 0.4283, 0.5315, 0.7043, 0.9923, 1.4723", \
          "0.315, 0.4046, 0.467, 0.5702, 0.743, 1.031, 1.511", \
          "0.3927, 0.4823, 0.5447, 0.6479, 0.8207, 1.1087, 1.5887", \
          "0.5484, 0.638, 0.7004, 0.8036, 0.9764, 1.2644, 1.7444", \
          "0.8595, 0.9491, 1.0115, 1.1147, 1.2875, 1.5755, 2.0555", \
          "1.4817, 1.5713, 1.6337, 1.7369, 1.9097, 2.1977, 2.6777" \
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
          "0.2403, 0.2403, 0.2403, 0.2403, 0.2403, 0.2403, 0.2403", \
          "0.2793, 0.2793, 0.2793, 0.2793, 0.2793, 0.2793, 0.2793", \
          "0.318, 0.318, 0.318, 0.318, 0.318, 0.318, 0.318", \
          "0.3957, 0.3957, 0.3957, 0.3957, 0.3957, 0.3957, 0.3957", \
          "0.5514, 0.5514, 0.5514, 0.5514, 0.5514, 0.5514, 0.5514", \
          "0.8625, 0.8625, 0.8625, 0.8625, 0.8625, 0.8625, 0.8625", \
          "1.4847, 1.4847, 1.4847, 1.4847, 1.4847, 1.4847, 1.4847" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
          "0.2413, 0.2413, 0.2413, 0.2413, 0.2413, 0.2413, 0.2413", \
          "0.2803, 0.2803, 0.2803, 0.2803, 0.2803, 0.2803, 0.2803", \
          "0.319, 0.319, 0.319, 0.319, 0.319, 0.319, 0.319", \
          "0.3967, 0.3967, 0.3967, 0.3967, 0.3967, 0.3967, 0.3967", \
          "0.5524, 0.5524, 0.5524, 0.5524, 0.5524, 0.5524, 0.5524", \
          "0.8635, 0.8635, 0.8635, 0.8635, 0.8635, 0.8635, 0.8635", \
          "1.4857, 1.4857, 1.4857, 1.4857, 1.4857, 1.4857, 1.4857" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00295;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0027, 0.0033);
      fall_capacitance : 0.0029;
      fall_capacitance_range (0.0026, 0.0032);
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0078;
      rise_capacitance : 0.008;
      rise_capacitance_range (0.0062, 0.0094);
      fall_capacitance : 0.0076;
      fall_capacitance_range (0.0058, 0.009);
    }
  }
}
