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
    area : 13.3056;
    cell_leakage_power : 1364.21;
    leakage_power () {
      when : "!A";
      value : 521.169;
    }
    leakage_power () {
      when : "A";
      value : 2207.24;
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
      capacitance : 0.00203504;
      rise_capacitance : 0.00203503;
      fall_capacitance : 0.00203506;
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
            "0.36771, 0.679905, 0.866064, 1.1682, 1.66981, 2.50272, 3.88877", \
            "0.396952, 0.709128, 0.895333, 1.1975, 1.69913, 2.53203, 3.91807", \
            "0.426365, 0.738245, 0.924439, 1.22667, 1.72838, 2.56134, 3.94742", \
            "0.486141, 0.796964, 0.983061, 1.28544, 1.78741, 2.62061, 4.00687", \
            "0.604117, 0.912122, 1.09785, 1.40031, 1.9027, 2.73641, 4.12309", \
            "0.77372, 1.09673, 1.28184, 1.58345, 2.08561, 2.91955, 4.30664", \
            "0.959756, 1.3145, 1.50175, 1.80375, 2.30584, 3.13847, 4.52504" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100354, 0.439793, 0.683877, 1.09179, 1.77696, 2.91921, 4.82272", \
            "0.100447, 0.439805, 0.68388, 1.09179, 1.77696, 2.91921, 4.82272", \
            "0.100589, 0.439847, 0.683896, 1.0918, 1.77697, 2.91921, 4.82272", \
            "0.100601, 0.439957, 0.683937, 1.0918, 1.77697, 2.91921, 4.82272", \
            "0.103387, 0.440624, 0.68418, 1.09185, 1.77697, 2.91921, 4.82272", \
            "0.128213, 0.450574, 0.688739, 1.09291, 1.77705, 2.91921, 4.82272", \
            "0.165511, 0.479431, 0.708133, 1.10442, 1.78262, 2.92133, 4.82273" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.629685, 0.886938, 0.995547, 1.15, 1.38566, 1.76221, 2.38194", \
            "0.658544, 0.915971, 1.02466, 1.17916, 1.41485, 1.7914, 2.41114", \
            "0.690041, 0.947196, 1.05589, 1.2104, 1.4461, 1.82266, 2.44241", \
            "0.757381, 1.01414, 1.12279, 1.2773, 1.51301, 1.88958, 2.50934", \
            "0.899882, 1.15618, 1.26474, 1.41925, 1.655, 2.03163, 2.65142", \
            "1.19425, 1.44889, 1.55733, 1.71184, 1.94766, 2.32436, 2.94423", \
            "1.7138, 1.99881, 2.11238, 2.26937, 2.50575, 2.88203, 3.50135" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135871, 0.310289, 0.409064, 0.576334, 0.867447, 1.37003, 2.22554", \
            "0.135934, 0.310303, 0.409067, 0.576333, 0.867447, 1.37003, 2.22554", \
            "0.136046, 0.310371, 0.409103, 0.576347, 0.867454, 1.37004, 2.22554", \
            "0.136049, 0.310444, 0.409153, 0.576374, 0.867464, 1.37004, 2.22554", \
            "0.136026, 0.310723, 0.409385, 0.57651, 0.867516, 1.37005, 2.22554", \
            "0.137173, 0.312768, 0.410927, 0.577457, 0.867976, 1.37022, 2.22558", \
            "0.182477, 0.351585, 0.439483, 0.595007, 0.876493, 1.37328, 2.22628" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00662482, 0.00720006, 0.00734325, 0.0070997, 0.00549381, 0.000826634, -0.00922513", \
            "0.00659162, 0.00716565, 0.00731522, 0.00709073, 0.00552104, 0.000898712, -0.00911484", \
            "0.00656861, 0.00712667, 0.00727936, 0.00707504, 0.00554674, 0.000972567, -0.0089987", \
            "0.00654167, 0.00704203, 0.00719658, 0.00703451, 0.00559815, 0.00113658, -0.00873571", \
            "0.0066205, 0.00692805, 0.00707395, 0.0069801, 0.00572285, 0.00149917, -0.00815887", \
            "0.00699894, 0.00696049, 0.00706611, 0.00705837, 0.00615396, 0.00250149, -0.00657894", \
            "0.00789733, 0.00735924, 0.00737801, 0.00741796, 0.00706872, 0.00470016, -0.00276229" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00924717, 0.00905705, 0.00913853, 0.00921952, 0.00928575, 0.00933309, 0.00936442", \
            "0.00916378, 0.00897135, 0.00905497, 0.0091371, 0.00920325, 0.00924986, 0.00928035", \
            "0.00911295, 0.00891076, 0.0089949, 0.00907798, 0.00914474, 0.00919151, 0.00922191", \
            "0.00905717, 0.00883195, 0.00891469, 0.00899953, 0.009069, 0.00911802, 0.00914991", \
            "0.00903193, 0.0087553, 0.00883101, 0.00891838, 0.00899589, 0.00905353, 0.00909221", \
            "0.00925073, 0.00879073, 0.00883123, 0.00890495, 0.00898679, 0.00905699, 0.00910863", \
            "0.0104119, 0.00936574, 0.0092748, 0.00924827, 0.00926855, 0.00930971, 0.00935136" \
          );
        }
      }
    }
  }
  cell (hidly_hold_x2) {
    area : 15.5232;
    cell_leakage_power : 1244.53;
    leakage_power () {
      when : "!A";
      value : 1088.84;
    }
    leakage_power () {
      when : "A";
      value : 1400.21;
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
      capacitance : 0.0021913;
      rise_capacitance : 0.0021911;
      fall_capacitance : 0.0021915;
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
            "0.372177, 0.60674, 0.718413, 0.889941, 1.16728, 1.62376, 2.38134", \
            "0.40057, 0.635113, 0.746788, 0.918328, 1.19568, 1.65216, 2.40974", \
            "0.429132, 0.663631, 0.775277, 0.946807, 1.22417, 1.68067, 2.43826", \
            "0.48727, 0.721617, 0.833174, 1.00466, 1.28205, 1.73861, 2.49627", \
            "0.605076, 0.838297, 0.949653, 1.12101, 1.39837, 1.85501, 2.61278", \
            "0.788009, 1.03835, 1.15144, 1.32284, 1.59962, 2.05578, 2.81334", \
            "0.99197, 1.27712, 1.39881, 1.57648, 1.8561, 2.31236, 3.06751" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.097855, 0.298937, 0.427336, 0.64471, 1.01712, 1.64629, 2.69999", \
            "0.0979117, 0.298964, 0.427348, 0.644714, 1.01713, 1.6463, 2.69999", \
            "0.0979799, 0.299017, 0.427386, 0.644736, 1.01713, 1.6463, 2.69999", \
            "0.0980033, 0.299085, 0.427451, 0.644766, 1.01714, 1.6463, 2.69999", \
            "0.098942, 0.299811, 0.427932, 0.645015, 1.01723, 1.64632, 2.7", \
            "0.133361, 0.319087, 0.440462, 0.651389, 1.01931, 1.64671, 2.70002", \
            "0.191901, 0.373729, 0.487256, 0.686891, 1.04176, 1.65737, 2.70364" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.631069, 0.858271, 0.948912, 1.07277, 1.25281, 1.52802, 1.96914", \
            "0.660652, 0.887767, 0.978437, 1.10232, 1.28238, 1.5576, 1.99872", \
            "0.691971, 0.918976, 1.00964, 1.13353, 1.3136, 1.58882, 2.02994", \
            "0.758463, 0.985375, 1.076, 1.19988, 1.37994, 1.65517, 2.0963", \
            "0.899455, 1.12628, 1.21685, 1.34068, 1.52075, 1.79599, 2.23714", \
            "1.19298, 1.41908, 1.50951, 1.63326, 1.81329, 2.08854, 2.52971", \
            "1.7312, 1.97619, 2.07115, 2.19751, 2.37828, 2.65323, 3.09367" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.16084, 0.298928, 0.369291, 0.48341, 0.677976, 1.01394, 1.593", \
            "0.16087, 0.298951, 0.369306, 0.483415, 0.677976, 1.01394, 1.593", \
            "0.160902, 0.298988, 0.36935, 0.483438, 0.677992, 1.01395, 1.593", \
            "0.16091, 0.299004, 0.369374, 0.48346, 0.678003, 1.01395, 1.593", \
            "0.160907, 0.299087, 0.369461, 0.483548, 0.67805, 1.01397, 1.59301", \
            "0.161003, 0.300017, 0.37032, 0.484184, 0.678439, 1.01415, 1.59307", \
            "0.216569, 0.341126, 0.402749, 0.506538, 0.691399, 1.02013, 1.59518" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00883155, 0.00806153, 0.00821066, 0.00837481, 0.00850917, 0.00856812, 0.0084941", \
            "0.00880087, 0.00802906, 0.00817852, 0.00834446, 0.00848255, 0.00854399, 0.00847216", \
            "0.00877837, 0.00800016, 0.00814368, 0.00830763, 0.00844834, 0.00851657, 0.0084491", \
            "0.00875123, 0.00794343, 0.00806859, 0.00822422, 0.00837123, 0.00845414, 0.00840423", \
            "0.00893595, 0.00790955, 0.00798342, 0.0081081, 0.0082512, 0.00835763, 0.00834262", \
            "0.0102875, 0.00819572, 0.00814236, 0.00816839, 0.00825432, 0.00834988, 0.00836288", \
            "0.0129901, 0.0090766, 0.00881103, 0.00865915, 0.00860989, 0.00863417, 0.00865093" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0136433, 0.010817, 0.0107013, 0.0106782, 0.0106937, 0.0107165, 0.010735", \
            "0.0135755, 0.0107356, 0.0106216, 0.0106013, 0.0106182, 0.0106406, 0.010658", \
            "0.0135287, 0.0106755, 0.0105608, 0.0105413, 0.0105596, 0.0105827, 0.0105999", \
            "0.0134742, 0.010595, 0.0104749, 0.0104537, 0.0104742, 0.0105006, 0.0105203", \
            "0.0134471, 0.0105174, 0.0103802, 0.010349, 0.0103714, 0.0104072, 0.0104372", \
            "0.0137493, 0.0106117, 0.0104093, 0.0103299, 0.0103314, 0.0103705, 0.0104151", \
            "0.0163701, 0.0118034, 0.0112999, 0.010972, 0.01079, 0.0107145, 0.010699" \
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
