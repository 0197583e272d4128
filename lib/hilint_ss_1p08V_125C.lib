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
}
