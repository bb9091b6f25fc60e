/* Made-up figures for tests/test_kitcompare.tcl, written by tests/cases/kitcompare_tristate_libs.tcl; none simulated. */
library (kitcompare_tristate_kit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (sg13g2_einvn_2) {
    area : 16.3296;
    cell_leakage_power : 173.4;
    leakage_power () {
      value : 160.8;
      when : "!A&!TE_B&Z";
    }
    leakage_power () {
      value : 186;
      when : "A&!TE_B&!Z";
    }
    pin (Z) {
      direction : output;
      function : "!(A)";
      three_state : "TE_B";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      capacitance : 0.006;
      rise_capacitance : 0.0045;
      rise_capacitance_range (0.0045, 0.0045);
      fall_capacitance : 0.0075;
      fall_capacitance_range (0.0075, 0.0075);
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.09784, 0.17112, 0.22104, 0.3036, 0.44184, 0.67224, 1.05624", \
          "0.12904, 0.20232, 0.25224, 0.3348, 0.47304, 0.70344, 1.08744", \
          "0.16, 0.23328, 0.2832, 0.36576, 0.504, 0.7344, 1.1184", \
          "0.22216, 0.29544, 0.34536, 0.42792, 0.56616, 0.79656, 1.18056", \
          "0.34672, 0.42, 0.46992, 0.55248, 0.69072, 0.92112, 1.30512", \
          "0.5956, 0.66888, 0.7188, 0.80136, 0.9396, 1.17, 1.554", \
          "1.09336, 1.16664, 1.21656, 1.29912, 1.43736, 1.66776, 2.05176" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.06165, 0.10745, 0.13865, 0.19025, 0.27665, 0.42065, 0.66065", \
          "0.08115, 0.12695, 0.15815, 0.20975, 0.29615, 0.44015, 0.68015", \
          "0.1005, 0.1463, 0.1775, 0.2291, 0.3155, 0.4595, 0.6995", \
          "0.13935, 0.18515, 0.21635, 0.26795, 0.35435, 0.49835, 0.73835", \
          "0.2172, 0.263, 0.2942, 0.3458, 0.4322, 0.5762, 0.8162", \
          "0.37275, 0.41855, 0.44975, 0.50135, 0.58775, 0.73175, 0.97175", \
          "0.68385, 0.72965, 0.76085, 0.81245, 0.89885, 1.04285, 1.28285" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0085, 0.0543, 0.0855, 0.1371, 0.2235, 0.3675, 0.6075");
          values ( \
          "0.0776875, 0.134938, 0.173937, 0.238437, 0.346438, 0.526438, 0.826438", \
          "0.102063, 0.159313, 0.198313, 0.262813, 0.370812, 0.550812, 0.850812", \
          "0.12625, 0.1835, 0.2225, 0.287, 0.395, 0.575, 0.875", \
          "0.174813, 0.232063, 0.271062, 0.335562, 0.443562, 0.623563, 0.923563", \
          "0.272125, 0.329375, 0.368375, 0.432875, 0.540875, 0.720875, 1.02087", \
          "0.466562, 0.523813, 0.562812, 0.627312, 0.735312, 0.915312, 1.21531", \
          "0.855438, 0.912687, 0.951688, 1.01619, 1.12419, 1.30419, 1.60419" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0085, 0.0543, 0.0855, 0.1371, 0.2235, 0.3675, 0.6075");
          values ( \
          "0.05012, 0.08676, 0.11172, 0.153, 0.22212, 0.33732, 0.52932", \
          "0.06572, 0.10236, 0.12732, 0.1686, 0.23772, 0.35292, 0.54492", \
          "0.0812, 0.11784, 0.1428, 0.18408, 0.2532, 0.3684, 0.5604", \
          "0.11228, 0.14892, 0.17388, 0.21516, 0.28428, 0.39948, 0.59148", \
          "0.17456, 0.2112, 0.23616, 0.27744, 0.34656, 0.46176, 0.65376", \
          "0.299, 0.33564, 0.3606, 0.40188, 0.471, 0.5862, 0.7782", \
          "0.54788, 0.58452, 0.60948, 0.65076, 0.71988, 0.83508, 1.02708" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable_rise;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.11224, 0.11224, 0.11224, 0.11224, 0.11224, 0.11224, 0.11224", \
          "0.14344, 0.14344, 0.14344, 0.14344, 0.14344, 0.14344, 0.14344", \
          "0.1744, 0.1744, 0.1744, 0.1744, 0.1744, 0.1744, 0.1744", \
          "0.23656, 0.23656, 0.23656, 0.23656, 0.23656, 0.23656, 0.23656", \
          "0.36112, 0.36112, 0.36112, 0.36112, 0.36112, 0.36112, 0.36112", \
          "0.61, 0.61, 0.61, 0.61, 0.61, 0.61, 0.61", \
          "1.10776, 1.10776, 1.10776, 1.10776, 1.10776, 1.10776, 1.10776" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.07115, 0.07115, 0.07115, 0.07115, 0.07115, 0.07115, 0.07115", \
          "0.09065, 0.09065, 0.09065, 0.09065, 0.09065, 0.09065, 0.09065", \
          "0.11, 0.11, 0.11, 0.11, 0.11, 0.11, 0.11", \
          "0.14885, 0.14885, 0.14885, 0.14885, 0.14885, 0.14885, 0.14885", \
          "0.2267, 0.2267, 0.2267, 0.2267, 0.2267, 0.2267, 0.2267", \
          "0.38225, 0.38225, 0.38225, 0.38225, 0.38225, 0.38225, 0.38225", \
          "0.69335, 0.69335, 0.69335, 0.69335, 0.69335, 0.69335, 0.69335" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable_rise;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.10584, 0.17912, 0.22904, 0.3116, 0.44984, 0.68024, 1.06424", \
          "0.13704, 0.21032, 0.26024, 0.3428, 0.48104, 0.71144, 1.09544", \
          "0.168, 0.24128, 0.2912, 0.37376, 0.512, 0.7424, 1.1264", \
          "0.23016, 0.30344, 0.35336, 0.43592, 0.57416, 0.80456, 1.18856", \
          "0.35472, 0.428, 0.47792, 0.56048, 0.69872, 0.92912, 1.31312", \
          "0.6036, 0.67688, 0.7268, 0.80936, 0.9476, 1.178, 1.562", \
          "1.10136, 1.17464, 1.22456, 1.30712, 1.44536, 1.67576, 2.05976" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.06665, 0.11245, 0.14365, 0.19525, 0.28165, 0.42565, 0.66565", \
          "0.08615, 0.13195, 0.16315, 0.21475, 0.30115, 0.44515, 0.68515", \
          "0.1055, 0.1513, 0.1825, 0.2341, 0.3205, 0.4645, 0.7045", \
          "0.14435, 0.19015, 0.22135, 0.27295, 0.35935, 0.50335, 0.74335", \
          "0.2222, 0.268, 0.2992, 0.3508, 0.4372, 0.5812, 0.8212", \
          "0.37775, 0.42355, 0.45475, 0.50635, 0.59275, 0.73675, 0.97675", \
          "0.68885, 0.73465, 0.76585, 0.81745, 0.90385, 1.04785, 1.28785" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.004;
      rise_capacitance_range (0.0024, 0.0066);
      fall_capacitance : 0.003;
      fall_capacitance_range (0.0023, 0.0063);
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00475;
      rise_capacitance : 0.0055;
      rise_capacitance_range (0.0052, 0.0057);
      fall_capacitance : 0.004;
      fall_capacitance_range (0.0031, 0.0061);
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_leakage_power : 208;
    leakage_power () {
      value : 200;
      when : "A&TE_B";
    }
    leakage_power () {
      value : 100;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 232;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 300;
      when : "!A&!TE_B";
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      capacitance : 0.006;
      rise_capacitance : 0.0045;
      rise_capacitance_range (0.0045, 0.0045);
      fall_capacitance : 0.0075;
      fall_capacitance_range (0.0075, 0.0075);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.17784, 0.25112, 0.30104, 0.3836, 0.52184, 0.75224, 1.13624", \
          "0.20904, 0.28232, 0.33224, 0.4148, 0.55304, 0.78344, 1.16744", \
          "0.24, 0.31328, 0.3632, 0.44576, 0.584, 0.8144, 1.1984", \
          "0.30216, 0.37544, 0.42536, 0.50792, 0.64616, 0.87656, 1.26056", \
          "0.42672, 0.5, 0.54992, 0.63248, 0.77072, 1.00112, 1.38512", \
          "0.6756, 0.74888, 0.7988, 0.88136, 1.0196, 1.25, 1.634", \
          "1.17336, 1.24664, 1.29656, 1.37912, 1.51736, 1.74776, 2.13176" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.11165, 0.15745, 0.18865, 0.24025, 0.32665, 0.47065, 0.71065", \
          "0.13115, 0.17695, 0.20815, 0.25975, 0.34615, 0.49015, 0.73015", \
          "0.1505, 0.1963, 0.2275, 0.2791, 0.3655, 0.5095, 0.7495", \
          "0.18935, 0.23515, 0.26635, 0.31795, 0.40435, 0.54835, 0.78835", \
          "0.2672, 0.313, 0.3442, 0.3958, 0.4822, 0.6262, 0.8662", \
          "0.42275, 0.46855, 0.49975, 0.55135, 0.63775, 0.78175, 1.02175", \
          "0.73385, 0.77965, 0.81085, 0.86245, 0.94885, 1.09285, 1.33285" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0085, 0.0543, 0.0855, 0.1371, 0.2235, 0.3675, 0.6075");
          values ( \
          "0.140188, 0.197438, 0.236438, 0.300938, 0.408938, 0.588938, 0.888937", \
          "0.164563, 0.221813, 0.260813, 0.325313, 0.433312, 0.613313, 0.913312", \
          "0.18875, 0.246, 0.285, 0.3495, 0.4575, 0.6375, 0.9375", \
          "0.237313, 0.294563, 0.333563, 0.398062, 0.506063, 0.686063, 0.986063", \
          "0.334625, 0.391875, 0.430875, 0.495375, 0.603375, 0.783375, 1.08337", \
          "0.529062, 0.586313, 0.625312, 0.689812, 0.797813, 0.977812, 1.27781", \
          "0.917938, 0.975187, 1.01419, 1.07869, 1.18669, 1.36669, 1.66669" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0085, 0.0543, 0.0855, 0.1371, 0.2235, 0.3675, 0.6075");
          values ( \
          "0.09012, 0.12676, 0.15172, 0.193, 0.26212, 0.37732, 0.56932", \
          "0.10572, 0.14236, 0.16732, 0.2086, 0.27772, 0.39292, 0.58492", \
          "0.1212, 0.15784, 0.1828, 0.22408, 0.2932, 0.4084, 0.6004", \
          "0.15228, 0.18892, 0.21388, 0.25516, 0.32428, 0.43948, 0.63148", \
          "0.21456, 0.2512, 0.27616, 0.31744, 0.38656, 0.50176, 0.69376", \
          "0.339, 0.37564, 0.4006, 0.44188, 0.511, 0.6262, 0.8182", \
          "0.58788, 0.62452, 0.64948, 0.69076, 0.75988, 0.87508, 1.06708" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.19224, 0.19224, 0.19224, 0.19224, 0.19224, 0.19224, 0.19224", \
          "0.22344, 0.22344, 0.22344, 0.22344, 0.22344, 0.22344, 0.22344", \
          "0.2544, 0.2544, 0.2544, 0.2544, 0.2544, 0.2544, 0.2544", \
          "0.31656, 0.31656, 0.31656, 0.31656, 0.31656, 0.31656, 0.31656", \
          "0.44112, 0.44112, 0.44112, 0.44112, 0.44112, 0.44112, 0.44112", \
          "0.69, 0.69, 0.69, 0.69, 0.69, 0.69, 0.69", \
          "1.18776, 1.18776, 1.18776, 1.18776, 1.18776, 1.18776, 1.18776" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.12115, 0.12115, 0.12115, 0.12115, 0.12115, 0.12115, 0.12115", \
          "0.14065, 0.14065, 0.14065, 0.14065, 0.14065, 0.14065, 0.14065", \
          "0.16, 0.16, 0.16, 0.16, 0.16, 0.16, 0.16", \
          "0.19885, 0.19885, 0.19885, 0.19885, 0.19885, 0.19885, 0.19885", \
          "0.2767, 0.2767, 0.2767, 0.2767, 0.2767, 0.2767, 0.2767", \
          "0.43225, 0.43225, 0.43225, 0.43225, 0.43225, 0.43225, 0.43225", \
          "0.74335, 0.74335, 0.74335, 0.74335, 0.74335, 0.74335, 0.74335" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0085, 0.0543, 0.0855, 0.1371, 0.2235, 0.3675, 0.6075");
          values ( \
          "0.150813, 0.150813, 0.150813, 0.150813, 0.150813, 0.150813, 0.150813", \
          "0.175187, 0.175187, 0.175187, 0.175187, 0.175187, 0.175187, 0.175187", \
          "0.199375, 0.199375, 0.199375, 0.199375, 0.199375, 0.199375, 0.199375", \
          "0.247938, 0.247938, 0.247938, 0.247938, 0.247938, 0.247938, 0.247938", \
          "0.34525, 0.34525, 0.34525, 0.34525, 0.34525, 0.34525, 0.34525", \
          "0.539687, 0.539687, 0.539687, 0.539687, 0.539687, 0.539687, 0.539687", \
          "0.928562, 0.928562, 0.928562, 0.928562, 0.928562, 0.928562, 0.928562" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0085, 0.0543, 0.0855, 0.1371, 0.2235, 0.3675, 0.6075");
          values ( \
          "0.09732, 0.09732, 0.09732, 0.09732, 0.09732, 0.09732, 0.09732", \
          "0.11292, 0.11292, 0.11292, 0.11292, 0.11292, 0.11292, 0.11292", \
          "0.1284, 0.1284, 0.1284, 0.1284, 0.1284, 0.1284, 0.1284", \
          "0.15948, 0.15948, 0.15948, 0.15948, 0.15948, 0.15948, 0.15948", \
          "0.22176, 0.22176, 0.22176, 0.22176, 0.22176, 0.22176, 0.22176", \
          "0.3462, 0.3462, 0.3462, 0.3462, 0.3462, 0.3462, 0.3462", \
          "0.59508, 0.59508, 0.59508, 0.59508, 0.59508, 0.59508, 0.59508" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.18584, 0.25912, 0.30904, 0.3916, 0.52984, 0.76024, 1.14424", \
          "0.21704, 0.29032, 0.34024, 0.4228, 0.56104, 0.79144, 1.17544", \
          "0.248, 0.32128, 0.3712, 0.45376, 0.592, 0.8224, 1.2064", \
          "0.31016, 0.38344, 0.43336, 0.51592, 0.65416, 0.88456, 1.26856", \
          "0.43472, 0.508, 0.55792, 0.64048, 0.77872, 1.00912, 1.39312", \
          "0.6836, 0.75688, 0.8068, 0.88936, 1.0276, 1.258, 1.642", \
          "1.18136, 1.25464, 1.30456, 1.38712, 1.52536, 1.75576, 2.13976" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0055, 0.0513, 0.0825, 0.1341, 0.2205, 0.3645, 0.6045");
          values ( \
          "0.11665, 0.16245, 0.19365, 0.24525, 0.33165, 0.47565, 0.71565", \
          "0.13615, 0.18195, 0.21315, 0.26475, 0.35115, 0.49515, 0.73515", \
          "0.1555, 0.2013, 0.2325, 0.2841, 0.3705, 0.5145, 0.7545", \
          "0.19435, 0.24015, 0.27135, 0.32295, 0.40935, 0.55335, 0.79335", \
          "0.2722, 0.318, 0.3492, 0.4008, 0.4872, 0.6312, 0.8712", \
          "0.42775, 0.47355, 0.50475, 0.55635, 0.64275, 0.78675, 1.02675", \
          "0.73885, 0.78465, 0.81585, 0.86745, 0.95385, 1.09785, 1.33785" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0085, 0.0543, 0.0855, 0.1371, 0.2235, 0.3675, 0.6075");
          values ( \
          "0.146437, 0.203688, 0.242688, 0.307188, 0.415187, 0.595187, 0.895187", \
          "0.170812, 0.228063, 0.267062, 0.331562, 0.439563, 0.619563, 0.919562", \
          "0.195, 0.25225, 0.29125, 0.35575, 0.46375, 0.64375, 0.94375", \
          "0.243563, 0.300813, 0.339813, 0.404313, 0.512313, 0.692312, 0.992312", \
          "0.340875, 0.398125, 0.437125, 0.501625, 0.609625, 0.789625, 1.08962", \
          "0.535312, 0.592562, 0.631563, 0.696062, 0.804063, 0.984063, 1.28406", \
          "0.924188, 0.981437, 1.02044, 1.08494, 1.19294, 1.37294, 1.67294" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0085, 0.0543, 0.0855, 0.1371, 0.2235, 0.3675, 0.6075");
          values ( \
          "0.09412, 0.13076, 0.15572, 0.197, 0.26612, 0.38132, 0.57332", \
          "0.10972, 0.14636, 0.17132, 0.2126, 0.28172, 0.39692, 0.58892", \
          "0.1252, 0.16184, 0.1868, 0.22808, 0.2972, 0.4124, 0.6044", \
          "0.15628, 0.19292, 0.21788, 0.25916, 0.32828, 0.44348, 0.63548", \
          "0.21856, 0.2552, 0.28016, 0.32144, 0.39056, 0.50576, 0.69776", \
          "0.343, 0.37964, 0.4046, 0.44588, 0.515, 0.6302, 0.8222", \
          "0.59188, 0.62852, 0.65348, 0.69476, 0.76388, 0.87908, 1.07108" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00245;
      rise_capacitance : 0.0024;
      rise_capacitance_range (0.0023, 0.0028);
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0023, 0.0028);
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00625;
      rise_capacitance : 0.0064;
      rise_capacitance_range (0.005, 0.0078);
      fall_capacitance : 0.0061;
      fall_capacitance_range (0.0047, 0.0074);
    }
  }
}
