/* Written by hilint.liberty from results.json; rebuilt by make. */
library (hilint_ss_1p08V_125C) {
  comment : "hilint cells, ss corner, ngspice on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (hilint_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : hilint_ss_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  in_place_swap_mode : match_footprint;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (buf_x4) {
    area : 19.9584;
    cell_leakage_power : 1517.01;
    leakage_power () {
      when : "!A";
      value : 2031.87;
    }
    leakage_power () {
      when : "A";
      value : 1002.15;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00346331;
      rise_capacitance : 0.00346317;
      fall_capacitance : 0.00346344;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0921683, 0.20426, 0.272012, 0.383577, 0.570068, 0.880688, 1.39827", \
            "0.127801, 0.23965, 0.307459, 0.419081, 0.605612, 0.916257, 1.43385", \
            "0.163654, 0.275319, 0.343155, 0.454822, 0.641399, 0.952087, 1.46971", \
            "0.224419, 0.339394, 0.407007, 0.518577, 0.705128, 1.01581, 1.53345", \
            "0.310782, 0.436949, 0.504131, 0.615016, 0.80097, 1.11131, 1.62876", \
            "0.428251, 0.57596, 0.642829, 0.752938, 0.938147, 1.24745, 1.764", \
            "0.584685, 0.768011, 0.837584, 0.946698, 1.1303, 1.43843, 1.95389" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0273193, 0.162296, 0.258094, 0.417248, 0.683991, 1.12865, 1.86981", \
            "0.0275111, 0.16232, 0.258103, 0.417254, 0.683996, 1.12866, 1.86982", \
            "0.0284691, 0.162347, 0.258111, 0.417263, 0.684, 1.12866, 1.86982", \
            "0.0382451, 0.163131, 0.258253, 0.417272, 0.684005, 1.12866, 1.86982", \
            "0.0554795, 0.169118, 0.261052, 0.418338, 0.684265, 1.12866, 1.86982", \
            "0.082805, 0.184865, 0.270355, 0.423383, 0.686982, 1.12998, 1.87013", \
            "0.124829, 0.22203, 0.294877, 0.436791, 0.694375, 1.13482, 1.87293" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.104026, 0.210635, 0.269047, 0.364291, 0.523018, 0.787112, 1.22699", \
            "0.138507, 0.244956, 0.303406, 0.398683, 0.557432, 0.82154, 1.26143", \
            "0.173404, 0.279751, 0.338246, 0.433568, 0.592355, 0.85649, 1.2964", \
            "0.234129, 0.3435, 0.401914, 0.497181, 0.65595, 0.920084, 1.36", \
            "0.318964, 0.439913, 0.498663, 0.593589, 0.751673, 1.01539, 1.45505", \
            "0.429914, 0.571016, 0.630947, 0.725799, 0.88357, 1.14656, 1.58502", \
            "0.569042, 0.741593, 0.805988, 0.901879, 1.05861, 1.32041, 1.75822" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0312209, 0.139706, 0.214722, 0.340687, 0.552954, 0.907277, 1.49797", \
            "0.0313424, 0.139743, 0.214737, 0.340694, 0.55296, 0.907279, 1.49797", \
            "0.0318396, 0.139826, 0.214766, 0.34071, 0.55297, 0.907287, 1.49798", \
            "0.0405592, 0.141076, 0.21521, 0.340804, 0.552974, 0.907288, 1.49798", \
            "0.0582264, 0.150137, 0.220535, 0.343175, 0.553687, 0.907308, 1.49798", \
            "0.086396, 0.1698, 0.234401, 0.351955, 0.558687, 0.90987, 1.49887", \
            "0.129252, 0.209192, 0.264348, 0.371317, 0.570148, 0.917265, 1.50359" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0106284, 0.0119073, 0.0120298, 0.0121054, 0.0121523, 0.0121784, 0.0121885", \
            "0.01043, 0.0115648, 0.0117294, 0.0118429, 0.0119146, 0.011958, 0.0119833", \
            "0.0103596, 0.0113681, 0.0115565, 0.0116959, 0.0117967, 0.0118704, 0.0119076", \
            "0.0104916, 0.011181, 0.0113867, 0.0115714, 0.011709, 0.0118129, 0.011875", \
            "0.0110823, 0.0112604, 0.0114477, 0.0116411, 0.0118154, 0.0119528, 0.0120475", \
            "0.0126747, 0.0119106, 0.0120418, 0.0122092, 0.0123857, 0.0125469, 0.0126732", \
            "0.0162267, 0.0137975, 0.013812, 0.0138995, 0.0140349, 0.0141865, 0.0143348" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0145518, 0.0158228, 0.0159386, 0.0160126, 0.0160589, 0.0160869, 0.0161033", \
            "0.0143432, 0.0155081, 0.0156546, 0.0157531, 0.0158159, 0.0158541, 0.0158767", \
            "0.0142851, 0.0153079, 0.0154889, 0.0156217, 0.0157118, 0.0157689, 0.0158039", \
            "0.0144624, 0.0151655, 0.0153732, 0.0155443, 0.015671, 0.0157565, 0.015811", \
            "0.0151494, 0.0152351, 0.0154372, 0.0156298, 0.0157902, 0.0159085, 0.0159885", \
            "0.0168438, 0.0158468, 0.015992, 0.0161677, 0.0163407, 0.0164852, 0.0165922", \
            "0.0204248, 0.017665, 0.0176799, 0.0177758, 0.0179154, 0.0180603, 0.0181845" \
          );
        }
      }
    }
  }
  cell (fill_x1) {
    area : 2.2176;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (fill_x2) {
    area : 4.4352;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (hidly_hold_x1) {
    area : 15.5232;
    cell_leakage_power : 1037.14;
    leakage_power () {
      when : "!A";
      value : 1321.73;
    }
    leakage_power () {
      when : "A";
      value : 752.551;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146099;
      rise_capacitance : 0.0146098;
      fall_capacitance : 0.01461;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.54126, 0.747937, 0.85175, 1.00995, 1.26355, 1.67895, 2.36742", \
            "0.545826, 0.75252, 0.85632, 1.01449, 1.26804, 1.68341, 2.37189", \
            "0.55596, 0.762641, 0.866421, 1.02453, 1.27802, 1.69337, 2.38187", \
            "0.590185, 0.796847, 0.900548, 1.0585, 1.31185, 1.72718, 2.41577", \
            "0.686714, 0.892901, 0.996354, 1.15406, 1.40727, 1.82268, 2.5115", \
            "0.858451, 1.08484, 1.19193, 1.35113, 1.60465, 2.02005, 2.70899", \
            "1.05209, 1.30111, 1.41732, 1.58754, 1.85327, 2.2806, 2.96966" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0886413, 0.272989, 0.390471, 0.587911, 0.926213, 1.49935, 2.4613", \
            "0.0887126, 0.273017, 0.39049, 0.587921, 0.92622, 1.49935, 2.4613", \
            "0.0888417, 0.273049, 0.390503, 0.587942, 0.926232, 1.49935, 2.4613", \
            "0.0888383, 0.273054, 0.390542, 0.58798, 0.926255, 1.49936, 2.46131", \
            "0.088854, 0.273267, 0.390738, 0.588126, 0.926321, 1.49937, 2.46131", \
            "0.110042, 0.293948, 0.406002, 0.596263, 0.929365, 1.50012, 2.46139", \
            "0.143491, 0.330956, 0.445462, 0.638748, 0.970324, 1.52857, 2.47523" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.474141, 0.645137, 0.723288, 0.834295, 1.00074, 1.26123, 1.68486", \
            "0.493979, 0.664878, 0.742926, 0.853858, 1.02025, 1.28073, 1.70434", \
            "0.516549, 0.687388, 0.765377, 0.876276, 1.04267, 1.30316, 1.72678", \
            "0.571414, 0.742095, 0.819954, 0.930792, 1.09721, 1.35775, 1.78142", \
            "0.69854, 0.868585, 0.946304, 1.05714, 1.22367, 1.48437, 1.90818", \
            "0.921414, 1.11451, 1.19635, 1.30986, 1.47796, 1.73935, 2.16333", \
            "1.21267, 1.41977, 1.51291, 1.64241, 1.8309, 2.11742, 2.55149" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081111, 0.209915, 0.281727, 0.396702, 0.589705, 0.919221, 1.48236", \
            "0.081183, 0.209961, 0.281773, 0.396737, 0.589723, 0.919226, 1.48236", \
            "0.081265, 0.210049, 0.281855, 0.396798, 0.589755, 0.919241, 1.48236", \
            "0.0812842, 0.210143, 0.281989, 0.396905, 0.589811, 0.919261, 1.48237", \
            "0.081306, 0.210588, 0.282414, 0.397215, 0.58997, 0.919314, 1.48238", \
            "0.107884, 0.237278, 0.302623, 0.409576, 0.596798, 0.922448, 1.48343", \
            "0.143311, 0.277908, 0.353495, 0.472345, 0.669258, 0.984024, 1.52207" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00261529, -0.00254049, -0.00241186, -0.00225266, -0.00210887, -0.00203906, -0.00205959", \
            "-0.00313483, -0.00306038, -0.00293251, -0.00277608, -0.00263577, -0.00256755, -0.0025861", \
            "-0.0035313, -0.00345812, -0.00333187, -0.00318083, -0.00304716, -0.00297954, -0.00299514", \
            "-0.0040385, -0.00396698, -0.00384818, -0.00371352, -0.00359463, -0.0035273, -0.00353075", \
            "-0.00446326, -0.00443757, -0.00434815, -0.00424262, -0.00413898, -0.00406186, -0.00403834", \
            "-0.00428134, -0.00455428, -0.00451357, -0.00444679, -0.00436612, -0.00428943, -0.00424272", \
            "-0.00321662, -0.00394703, -0.00397479, -0.00396492, -0.00392555, -0.00386928, -0.00381769" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186574, 0.018788, 0.0189297, 0.0190373, 0.0190784, 0.019067, 0.0190336", \
            "0.0183861, 0.0185114, 0.0186484, 0.0187534, 0.0187948, 0.0187844, 0.0187521", \
            "0.0181732, 0.0182909, 0.0184209, 0.0185219, 0.0185646, 0.0185581, 0.0185291", \
            "0.0179307, 0.0180278, 0.0181391, 0.0182308, 0.0182786, 0.0182835, 0.018265", \
            "0.0177787, 0.0177867, 0.0178684, 0.017952, 0.0180163, 0.0180501, 0.0180582", \
            "0.0183013, 0.0179071, 0.0179282, 0.0179746, 0.0180295, 0.0180757, 0.0181045", \
            "0.0195636, 0.0186701, 0.0186076, 0.018589, 0.0186038, 0.0186353, 0.0186678" \
          );
        }
      }
    }
  }
  cell (hidly_hold_x2) {
    area : 17.7408;
    cell_leakage_power : 1514.88;
    leakage_power () {
      when : "!A";
      value : 1764.8;
    }
    leakage_power () {
      when : "A";
      value : 1264.95;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0142003;
      rise_capacitance : 0.0141996;
      fall_capacitance : 0.0142009;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.608577, 0.854687, 0.966466, 1.13193, 1.3909, 1.80942, 2.4997", \
            "0.613072, 0.85911, 0.970883, 1.13633, 1.39528, 1.81379, 2.50408", \
            "0.623935, 0.869944, 0.981696, 1.1471, 1.40601, 1.82451, 2.51481", \
            "0.658749, 0.904742, 1.01645, 1.18176, 1.44057, 1.85905, 2.5494", \
            "0.754246, 1.00009, 1.11164, 1.27675, 1.53542, 1.95389, 2.64438", \
            "0.956867, 1.21105, 1.32324, 1.48861, 1.74728, 2.16571, 2.85626", \
            "1.21427, 1.49713, 1.62005, 1.79614, 2.06519, 2.48814, 3.17791" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.103835, 0.305749, 0.42376, 0.619298, 0.953459, 1.52209, 2.48121", \
            "0.103877, 0.305773, 0.423773, 0.619308, 0.953464, 1.52209, 2.48121", \
            "0.103947, 0.30581, 0.423799, 0.619325, 0.953476, 1.5221, 2.48121", \
            "0.103974, 0.305815, 0.423812, 0.619358, 0.9535, 1.5221, 2.48121", \
            "0.103974, 0.305884, 0.423932, 0.619474, 0.953568, 1.52213, 2.48121", \
            "0.122779, 0.315149, 0.4297, 0.622716, 0.955063, 1.52262, 2.4813", \
            "0.169467, 0.364816, 0.478612, 0.66805, 0.989306, 1.54276, 2.48788" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.503579, 0.696995, 0.778459, 0.89293, 1.06276, 1.32602, 1.75138", \
            "0.52461, 0.717901, 0.799365, 0.913847, 1.08369, 1.34696, 1.77233", \
            "0.549033, 0.742222, 0.823651, 0.93812, 1.10797, 1.37125, 1.79662", \
            "0.604925, 0.797977, 0.879317, 0.993745, 1.16361, 1.42692, 1.85232", \
            "0.730526, 0.923234, 1.00445, 1.11884, 1.28876, 1.55216, 1.97764", \
            "0.974832, 1.17919, 1.26164, 1.37694, 1.54745, 1.81114, 2.2367", \
            "1.30547, 1.53337, 1.62763, 1.75716, 1.94423, 2.22476, 2.65423" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0911769, 0.228432, 0.300692, 0.415786, 0.608216, 0.936265, 1.49751", \
            "0.0912251, 0.228474, 0.300725, 0.415807, 0.608223, 0.936266, 1.49752", \
            "0.0912991, 0.228538, 0.300777, 0.415853, 0.608246, 0.936276, 1.49752", \
            "0.0913158, 0.228595, 0.300861, 0.415917, 0.60828, 0.936287, 1.49752", \
            "0.091285, 0.228853, 0.301134, 0.416126, 0.608384, 0.936326, 1.49753", \
            "0.11627, 0.243074, 0.31061, 0.422172, 0.611871, 0.937991, 1.49812", \
            "0.164473, 0.29786, 0.36985, 0.484402, 0.672794, 0.983868, 1.52368" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00230918, 0.00135948, 0.00150718, 0.00173588, 0.00197348, 0.0021124, 0.00210703", \
            "0.00174581, 0.000790409, 0.000937363, 0.00116237, 0.00139618, 0.00153429, 0.00153189", \
            "0.00133306, 0.000374439, 0.000519275, 0.000738938, 0.00096454, 0.0011016, 0.00110517", \
            "0.000799428, -0.000164462, -2.673e-05, 0.000173897, 0.000380717, 0.000518561, 0.000535786", \
            "0.000312893, -0.000682088, -0.000578453, -0.000420614, -0.00024534, -0.000103661, -5.05256e-05", \
            "0.000888972, -0.000770432, -0.000771498, -0.0007015, -0.0005825, -0.000454117, -0.000371651", \
            "0.00325979, 0.000124447, -4.97559e-05, -0.000125095, -0.000116552, -5.19382e-05, 2.03166e-05" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0230115, 0.0223741, 0.0225501, 0.0227046, 0.0227833, 0.022795, 0.0227745", \
            "0.0227192, 0.0220725, 0.0222466, 0.0224019, 0.0224835, 0.0224973, 0.0224775", \
            "0.022511, 0.0218513, 0.0220186, 0.0221718, 0.0222565, 0.0222747, 0.0222578", \
            "0.02225, 0.0215632, 0.0217092, 0.0218531, 0.0219454, 0.0219774, 0.0219719", \
            "0.0220419, 0.0212522, 0.0213539, 0.0214813, 0.0215925, 0.0216609, 0.0216893", \
            "0.0230469, 0.0214058, 0.021378, 0.0214201, 0.0214988, 0.0215769, 0.0216324", \
            "0.0255856, 0.022495, 0.0222502, 0.0221231, 0.0220884, 0.0221102, 0.0221519" \
          );
        }
      }
    }
  }
  cell (inv_x1) {
    area : 8.8704;
    cell_leakage_power : 303.455;
    leakage_power () {
      when : "!A";
      value : 131.915;
    }
    leakage_power () {
      when : "A";
      value : 474.996;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00346031;
      rise_capacitance : 0.00346004;
      fall_capacitance : 0.00346059;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028234, 0.126726, 0.194142, 0.305497, 0.491858, 0.8024, 1.31993", \
            "0.0575393, 0.161561, 0.229218, 0.34078, 0.527294, 0.837941, 1.35554", \
            "0.0752272, 0.196649, 0.264326, 0.375958, 0.562553, 0.873268, 1.39092", \
            "0.0986264, 0.267472, 0.335353, 0.446953, 0.633583, 0.944361, 1.46207", \
            "0.127339, 0.380499, 0.472978, 0.589847, 0.776364, 1.08708, 1.60478", \
            "0.160137, 0.534479, 0.675734, 0.848727, 1.06242, 1.37303, 1.89046", \
            "0.193572, 0.732422, 0.946598, 1.21163, 1.53852, 1.93769, 2.46316" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191737, 0.15752, 0.253874, 0.413229, 0.680057, 1.12477, 1.86596", \
            "0.0345412, 0.157541, 0.253888, 0.413236, 0.680062, 1.12477, 1.86596", \
            "0.0511046, 0.159861, 0.253898, 0.413251, 0.680068, 1.12478, 1.86596", \
            "0.0776894, 0.183784, 0.263359, 0.413492, 0.68007, 1.12478, 1.86596", \
            "0.118966, 0.261712, 0.32202, 0.444324, 0.684741, 1.12478, 1.86596", \
            "0.183675, 0.40218, 0.480136, 0.580614, 0.76896, 1.14929, 1.86596", \
            "0.289348, 0.621916, 0.741972, 0.887674, 1.07141, 1.35951, 1.95561" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02615, 0.109744, 0.167007, 0.261611, 0.419951, 0.683812, 1.12355", \
            "0.0555704, 0.145685, 0.203136, 0.297889, 0.456337, 0.720267, 1.16005", \
            "0.0739759, 0.181813, 0.239251, 0.334043, 0.492537, 0.756507, 1.19632", \
            "0.0996757, 0.253756, 0.312372, 0.407019, 0.565471, 0.829444, 1.26927", \
            "0.133685, 0.366047, 0.45031, 0.554232, 0.712216, 0.97593, 1.41563", \
            "0.17744, 0.524297, 0.653433, 0.811219, 1.00569, 1.26994, 1.70887", \
            "0.232738, 0.738469, 0.935563, 1.17826, 1.4767, 1.84033, 2.2982" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152477, 0.125514, 0.202313, 0.329327, 0.542002, 0.89646, 1.48722", \
            "0.0301261, 0.125545, 0.20233, 0.329339, 0.542009, 0.896465, 1.48723", \
            "0.0457796, 0.129115, 0.202352, 0.329355, 0.542015, 0.896471, 1.48723", \
            "0.0714579, 0.155103, 0.214741, 0.330622, 0.542014, 0.896468, 1.48723", \
            "0.112361, 0.232221, 0.277284, 0.366882, 0.550717, 0.896471, 1.48723", \
            "0.177243, 0.365397, 0.429769, 0.51028, 0.64452, 0.931654, 1.48774", \
            "0.283335, 0.578391, 0.679523, 0.80054, 0.950518, 1.15916, 1.6016" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00352562, 0.00378782, 0.00380642, 0.00381838, 0.0038256, 0.00383058, 0.00383289", \
            "0.00337732, 0.0036406, 0.00369959, 0.00374438, 0.0037759, 0.00379601, 0.00380912", \
            "0.00340871, 0.00356649, 0.00363315, 0.00369209, 0.00373809, 0.00377115, 0.00379184", \
            "0.00354357, 0.00353125, 0.00357987, 0.00363838, 0.00369485, 0.0037398, 0.00377238", \
            "0.00393066, 0.00363054, 0.00361512, 0.00362913, 0.00366455, 0.00370842, 0.00374751", \
            "0.00486182, 0.00407472, 0.00393683, 0.00383269, 0.00377133, 0.00375257, 0.00375931", \
            "0.00694678, 0.00534679, 0.0049807, 0.00464122, 0.00434994, 0.00413031, 0.00398699" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000381906, -0.000140614, -0.000125504, -0.000115953, -0.000109998, -0.000106407, -0.000104335", \
            "-0.000566406, -0.000262454, -0.00020923, -0.000170788, -0.000144665, -0.000127877, -0.000117459", \
            "-0.000541043, -0.00033062, -0.000265075, -0.000211748, -0.000172454, -0.000145848, -0.000128742", \
            "-0.000393902, -0.000374708, -0.000319524, -0.000261497, -0.000210886, -0.000172798, -0.000146518", \
            "1.43177e-05, -0.00027967, -0.000286273, -0.000266093, -0.000230684, -0.000193715, -0.000163279", \
            "0.000978922, 0.000194409, 5.33072e-05, -4.94982e-05, -0.000108264, -0.00013044, -0.000131953", \
            "0.00310546, 0.00155906, 0.00117825, 0.000822626, 0.000518637, 0.000289286, 0.000134878" \
          );
        }
      }
    }
  }
  cell (tap) {
    area : 2.2176;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tie_hi) {
    area : 8.8704;
    cell_leakage_power : 5.18981;
    leakage_power () {
      value : 5.18981;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
      max_capacitance : 0.3;
    }
  }
  cell (tie_lo) {
    area : 8.8704;
    cell_leakage_power : 3.98613;
    leakage_power () {
      value : 3.98613;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
      max_capacitance : 0.3;
    }
  }
}
