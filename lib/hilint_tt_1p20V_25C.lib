/* Written by hilint.liberty from results.json; rebuilt by make. */
library (hilint_tt_1p20V_25C) {
  comment : "hilint cells, tt corner, ngspice on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (hilint_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : hilint_tt_1p20V_25C;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 289.989;
    leakage_power () {
      when : "!A";
      value : 351.539;
    }
    leakage_power () {
      when : "A";
      value : 228.439;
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
      capacitance : 0.0035811;
      rise_capacitance : 0.00358023;
      fall_capacitance : 0.00358196;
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
            "0.0591376, 0.130861, 0.174124, 0.245336, 0.364354, 0.562581, 0.892876", \
            "0.0940109, 0.165461, 0.208767, 0.280038, 0.399108, 0.597373, 0.927692", \
            "0.124093, 0.196841, 0.240084, 0.31133, 0.4304, 0.628673, 0.959004", \
            "0.167744, 0.245562, 0.288546, 0.359438, 0.478296, 0.676456, 1.00672", \
            "0.227925, 0.315362, 0.35805, 0.428611, 0.547123, 0.744743, 1.07468", \
            "0.308942, 0.412641, 0.455829, 0.525629, 0.643332, 0.840503, 1.16987", \
            "0.417515, 0.544975, 0.592808, 0.663221, 0.780028, 0.976284, 1.30482" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0171092, 0.104572, 0.166535, 0.269498, 0.44208, 0.729778, 1.20931", \
            "0.0176116, 0.10461, 0.166545, 0.269511, 0.442088, 0.729781, 1.20931", \
            "0.0222345, 0.104929, 0.166631, 0.26952, 0.442099, 0.72979, 1.20932", \
            "0.0308408, 0.107446, 0.167682, 0.269863, 0.44211, 0.729786, 1.20932", \
            "0.0442516, 0.114272, 0.171522, 0.271878, 0.443184, 0.730213, 1.20932", \
            "0.064907, 0.130095, 0.18126, 0.276923, 0.446056, 0.73206, 1.21041", \
            "0.096724, 0.163627, 0.206254, 0.29195, 0.453883, 0.736759, 1.21354" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0687298, 0.134637, 0.16981, 0.22688, 0.32184, 0.47976, 0.742754", \
            "0.101897, 0.167644, 0.202857, 0.259965, 0.354954, 0.512895, 0.775902", \
            "0.13188, 0.198686, 0.23388, 0.290978, 0.385973, 0.543921, 0.806933", \
            "0.174787, 0.247318, 0.282749, 0.339614, 0.434349, 0.592143, 0.855066", \
            "0.231668, 0.313917, 0.349984, 0.407029, 0.501677, 0.658971, 0.921388", \
            "0.304073, 0.401346, 0.43942, 0.496888, 0.590988, 0.747924, 1.0101", \
            "0.393674, 0.512249, 0.555901, 0.616503, 0.711114, 0.867443, 1.1287" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0198582, 0.0855037, 0.130461, 0.206142, 0.333963, 0.547533, 0.90364", \
            "0.0201086, 0.0855813, 0.130494, 0.206149, 0.333972, 0.54754, 0.903645", \
            "0.0240816, 0.0861541, 0.130711, 0.206224, 0.333994, 0.547547, 0.903652", \
            "0.0328891, 0.09053, 0.133174, 0.207265, 0.334191, 0.547558, 0.903647", \
            "0.0470224, 0.100241, 0.140172, 0.211728, 0.336614, 0.54866, 0.90389", \
            "0.068426, 0.119001, 0.154219, 0.220724, 0.342071, 0.552238, 0.906122", \
            "0.100912, 0.153543, 0.1838, 0.242192, 0.355376, 0.559848, 0.911194" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0132599, 0.0148794, 0.0150533, 0.0151635, 0.0152303, 0.0152705, 0.0152971", \
            "0.0130262, 0.0143154, 0.0145552, 0.0147434, 0.0148727, 0.0149549, 0.0150091", \
            "0.0132119, 0.0140909, 0.0143812, 0.0146282, 0.0147887, 0.0149105, 0.0149971", \
            "0.0139461, 0.0141833, 0.0144184, 0.0146798, 0.0148858, 0.0150472, 0.015165", \
            "0.0158815, 0.0148564, 0.0150363, 0.015252, 0.0154809, 0.0156831, 0.0158369", \
            "0.0201382, 0.017015, 0.0170424, 0.0171646, 0.0173455, 0.0175417, 0.0177207", \
            "0.0287176, 0.0223053, 0.0220616, 0.0219774, 0.0220191, 0.0221421, 0.0222923" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0182657, 0.0198327, 0.0199934, 0.0200972, 0.0201626, 0.0202026, 0.0202268", \
            "0.0180343, 0.0193184, 0.0195477, 0.0197135, 0.0198253, 0.0198966, 0.0199405", \
            "0.0182745, 0.0191655, 0.019429, 0.0196471, 0.0198001, 0.019902, 0.0199654", \
            "0.0191902, 0.0192702, 0.0195341, 0.019774, 0.0199661, 0.0201037, 0.0201953", \
            "0.0213762, 0.0200171, 0.0202216, 0.0204518, 0.0206662, 0.0208373, 0.0209599", \
            "0.0258588, 0.0222105, 0.0222691, 0.0224184, 0.0226071, 0.0227881, 0.0229349", \
            "0.0345726, 0.0275172, 0.0272894, 0.0272412, 0.0273136, 0.0274451, 0.0275851" \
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
    cell_leakage_power : 301.239;
    leakage_power () {
      when : "!A";
      value : 280.209;
    }
    leakage_power () {
      when : "A";
      value : 322.269;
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
      capacitance : 0.0155215;
      rise_capacitance : 0.0155223;
      fall_capacitance : 0.0155207;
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
            "0.311721, 0.43825, 0.504186, 0.60636, 0.772001, 1.04464, 1.49715", \
            "0.319873, 0.44639, 0.512305, 0.614428, 0.780023, 1.05266, 1.5052", \
            "0.335571, 0.462069, 0.527935, 0.629968, 0.795486, 1.06812, 1.52071", \
            "0.379328, 0.50563, 0.571332, 0.673192, 0.838623, 1.11132, 1.56406", \
            "0.46395, 0.598247, 0.664665, 0.766734, 0.932149, 1.20488, 1.65777", \
            "0.558307, 0.703462, 0.774602, 0.882111, 1.05424, 1.32928, 1.78201", \
            "0.649639, 0.8116, 0.887426, 0.998251, 1.17085, 1.45008, 1.91151" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0505609, 0.170544, 0.24918, 0.381832, 0.608579, 0.991161, 1.63161", \
            "0.050702, 0.170576, 0.249202, 0.381846, 0.608586, 0.991164, 1.63161", \
            "0.0509122, 0.17063, 0.249242, 0.381872, 0.608598, 0.991169, 1.63161", \
            "0.0508184, 0.170687, 0.249314, 0.381931, 0.608621, 0.991174, 1.63161", \
            "0.059755, 0.177786, 0.253536, 0.383874, 0.609285, 0.991304, 1.63162", \
            "0.074752, 0.195665, 0.27307, 0.404794, 0.62601, 1.00152, 1.63387", \
            "0.10245, 0.222073, 0.2961, 0.421629, 0.641075, 1.02002, 1.65436" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.308617, 0.415138, 0.463613, 0.532017, 0.633609, 0.790883, 1.04454", \
            "0.326122, 0.432576, 0.481, 0.549373, 0.650961, 0.808242, 1.06191", \
            "0.350963, 0.457336, 0.505692, 0.57403, 0.675621, 0.832918, 1.0866", \
            "0.410565, 0.516681, 0.56494, 0.633259, 0.734899, 0.892266, 1.14601", \
            "0.534479, 0.643856, 0.692536, 0.76124, 0.863199, 1.02077, 1.27462", \
            "0.689908, 0.81324, 0.869661, 0.948438, 1.06336, 1.22915, 1.48492", \
            "0.931263, 1.06457, 1.12356, 1.20525, 1.32247, 1.49657, 1.76841" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0503641, 0.12997, 0.173753, 0.243094, 0.358243, 0.553686, 0.887823", \
            "0.0504607, 0.130048, 0.173836, 0.243158, 0.358282, 0.553703, 0.887827", \
            "0.0506392, 0.130186, 0.173945, 0.243253, 0.358334, 0.553723, 0.887833", \
            "0.0505917, 0.130361, 0.174146, 0.243403, 0.358412, 0.553748, 0.887839", \
            "0.062007, 0.134668, 0.177267, 0.24551, 0.359664, 0.55438, 0.888077", \
            "0.079006, 0.163514, 0.210522, 0.283619, 0.395112, 0.579823, 0.899185", \
            "0.108333, 0.18647, 0.231421, 0.302254, 0.418069, 0.613813, 0.948053" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00384249, -0.00367342, -0.00349167, -0.00327514, -0.00309047, -0.00300189, -0.00300112", \
            "-0.0047969, -0.00462935, -0.00444987, -0.00424271, -0.00406728, -0.0039775, -0.00397193", \
            "-0.00537549, -0.00521388, -0.00504376, -0.00485328, -0.00469129, -0.00460031, -0.00458393", \
            "-0.00595718, -0.00583202, -0.00569586, -0.00554258, -0.00539811, -0.00529393, -0.00524514", \
            "-0.00600281, -0.0061797, -0.00609922, -0.00598902, -0.00586735, -0.00575476, -0.00567357", \
            "-0.00512056, -0.00575833, -0.00575382, -0.00570625, -0.00562622, -0.00553284, -0.00544442", \
            "-0.0024839, -0.00393233, -0.00404385, -0.00409709, -0.00409638, -0.00405579, -0.00399135" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240385, 0.0241226, 0.0242986, 0.0244271, 0.0244723, 0.0244553, 0.0244141", \
            "0.0234592, 0.0235321, 0.0236956, 0.0238166, 0.0238631, 0.0238518, 0.0238165", \
            "0.0231687, 0.0232209, 0.023366, 0.0234787, 0.0235297, 0.0235284, 0.0235021", \
            "0.0229512, 0.0229315, 0.0230428, 0.0231454, 0.0232128, 0.0232385, 0.0232363", \
            "0.0233743, 0.022948, 0.0229959, 0.0230685, 0.0231415, 0.0231944, 0.0232224", \
            "0.0246821, 0.0236538, 0.0236156, 0.0236285, 0.0236712, 0.0237223, 0.0237639", \
            "0.0275519, 0.0256757, 0.0254954, 0.0253943, 0.0253568, 0.0253623, 0.025388" \
          );
        }
      }
    }
  }
  cell (hidly_hold_x2) {
    area : 17.7408;
    cell_leakage_power : 366.758;
    leakage_power () {
      when : "!A";
      value : 363.211;
    }
    leakage_power () {
      when : "A";
      value : 370.306;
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
      capacitance : 0.015076;
      rise_capacitance : 0.0150767;
      fall_capacitance : 0.0150753;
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
            "0.350483, 0.499212, 0.569321, 0.675061, 0.843134, 1.11716, 1.57056", \
            "0.35907, 0.507757, 0.577847, 0.683554, 0.851597, 1.12562, 1.57903", \
            "0.37497, 0.523638, 0.593699, 0.699346, 0.867334, 1.14135, 1.59479", \
            "0.41825, 0.566863, 0.636834, 0.742356, 0.910254, 1.18428, 1.6378", \
            "0.515894, 0.666265, 0.736235, 0.841682, 1.00949, 1.2835, 1.73712", \
            "0.641621, 0.806408, 0.881128, 0.991395, 1.16323, 1.43753, 1.89082", \
            "0.785044, 0.96679, 1.04665, 1.16082, 1.33527, 1.61444, 2.07426" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.058204, 0.188063, 0.266468, 0.397508, 0.621718, 1.00202, 1.64129", \
            "0.0583046, 0.188096, 0.266491, 0.397523, 0.621724, 1.00202, 1.6413", \
            "0.058404, 0.188151, 0.266526, 0.397549, 0.621738, 1.00203, 1.6413", \
            "0.0584581, 0.188182, 0.266574, 0.397595, 0.621769, 1.00203, 1.6413", \
            "0.065638, 0.190546, 0.268097, 0.398443, 0.62213, 1.00213, 1.64131", \
            "0.087052, 0.213407, 0.289894, 0.417125, 0.634765, 1.00827, 1.64222", \
            "0.124168, 0.245791, 0.318565, 0.441159, 0.656021, 1.02943, 1.65939" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.332848, 0.453312, 0.504073, 0.574906, 0.678942, 0.838316, 1.09337", \
            "0.352053, 0.472352, 0.523085, 0.593907, 0.697948, 0.85733, 1.1124", \
            "0.376921, 0.497115, 0.547799, 0.618595, 0.722636, 0.882027, 1.1371", \
            "0.435244, 0.555291, 0.605891, 0.676658, 0.780719, 0.940147, 1.19525", \
            "0.563352, 0.682472, 0.733083, 0.803924, 0.908095, 1.06762, 1.32279", \
            "0.744205, 0.879482, 0.936625, 1.01545, 1.12781, 1.2909, 1.54686", \
            "1.01128, 1.15931, 1.22015, 1.30279, 1.42002, 1.59301, 1.86222" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0579877, 0.142601, 0.186638, 0.256086, 0.37097, 0.565535, 0.898342", \
            "0.0580397, 0.142663, 0.1867, 0.256124, 0.37099, 0.565545, 0.898344", \
            "0.0581562, 0.142754, 0.18679, 0.256193, 0.371037, 0.565563, 0.89835", \
            "0.0581647, 0.142861, 0.186915, 0.256289, 0.371085, 0.565583, 0.898354", \
            "0.062656, 0.144633, 0.188271, 0.257255, 0.371667, 0.565872, 0.898472", \
            "0.091044, 0.175108, 0.220096, 0.288351, 0.396887, 0.581822, 0.90457", \
            "0.129709, 0.207424, 0.249585, 0.316765, 0.428658, 0.620086, 0.947255" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00228297, 0.00130037, 0.00152108, 0.00184133, 0.00216147, 0.00236383, 0.00242897", \
            "0.00127259, 0.000288269, 0.000505618, 0.000815308, 0.00112585, 0.00132821, 0.00139937", \
            "0.000654263, -0.000333349, -0.0001244, 0.00016609, 0.000456237, 0.000658595, 0.000744157", \
            "6.86198e-06, -0.00100131, -0.000829918, -0.000591148, -0.000335801, -0.000126239, -4.66423e-06", \
            "0.000237367, -0.00135538, -0.00129691, -0.00115402, -0.000957476, -0.000753909, -0.000590313", \
            "0.00243914, -0.000698894, -0.000824624, -0.000838575, -0.000759627, -0.000622052, -0.00046802", \
            "0.00735738, 0.00183556, 0.00141703, 0.00114472, 0.00101487, 0.00100365, 0.00107133" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0300907, 0.0288767, 0.0290903, 0.029279, 0.0293735, 0.0293858, 0.0293595", \
            "0.0294784, 0.0282487, 0.0284515, 0.0286357, 0.0287337, 0.0287521, 0.0287307", \
            "0.0291331, 0.0278813, 0.0280648, 0.0282403, 0.0283444, 0.0283742, 0.0283622", \
            "0.0288133, 0.0274895, 0.0276257, 0.0277838, 0.0279059, 0.0279688, 0.0279863", \
            "0.0293333, 0.0274157, 0.0274363, 0.0275331, 0.0276549, 0.0277556, 0.0278182", \
            "0.0321555, 0.0284391, 0.0282193, 0.0281402, 0.0281561, 0.0282165, 0.0282791", \
            "0.0372282, 0.0312565, 0.0306524, 0.0302698, 0.030063, 0.0299846, 0.0299795" \
          );
        }
      }
    }
  }
  cell (inv_x1) {
    area : 8.8704;
    cell_leakage_power : 57.9978;
    leakage_power () {
      when : "!A";
      value : 37.4812;
    }
    leakage_power () {
      when : "A";
      value : 78.5144;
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
      capacitance : 0.00357886;
      rise_capacitance : 0.00357857;
      fall_capacitance : 0.00357916;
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
            "0.020333, 0.0834019, 0.126476, 0.197573, 0.316523, 0.514709, 0.84498", \
            "0.0417649, 0.1167, 0.159905, 0.231156, 0.350237, 0.548523, 0.87886", \
            "0.0527634, 0.15032, 0.193489, 0.264727, 0.383836, 0.582163, 0.912539", \
            "0.0668765, 0.207512, 0.260659, 0.33253, 0.451601, 0.649916, 0.980307", \
            "0.0835854, 0.28563, 0.364386, 0.462298, 0.587815, 0.78606, 1.11634", \
            "0.101356, 0.386019, 0.502294, 0.648372, 0.831318, 1.05845, 1.38883", \
            "0.116259, 0.509545, 0.676527, 0.891223, 1.16452, 1.50465, 1.92546" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122753, 0.101679, 0.16402, 0.267123, 0.439761, 0.727492, 1.20704", \
            "0.0298846, 0.102556, 0.164039, 0.267132, 0.439769, 0.727497, 1.20705", \
            "0.0429078, 0.11313, 0.16726, 0.267143, 0.439781, 0.727506, 1.20705", \
            "0.063114, 0.150106, 0.192882, 0.278073, 0.440214, 0.727499, 1.20705", \
            "0.0948557, 0.22256, 0.270782, 0.338555, 0.472817, 0.732792, 1.20705", \
            "0.146582, 0.333912, 0.405399, 0.494299, 0.610089, 0.819055, 1.23274", \
            "0.23458, 0.502409, 0.61, 0.74379, 0.910234, 1.1201, 1.44506" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187271, 0.0689013, 0.103164, 0.159741, 0.254412, 0.41216, 0.675049", \
            "0.0407142, 0.104047, 0.138408, 0.195083, 0.289834, 0.447639, 0.710566", \
            "0.0530294, 0.139151, 0.173717, 0.230355, 0.325109, 0.482927, 0.745868", \
            "0.0698605, 0.195773, 0.242376, 0.301625, 0.39624, 0.553989, 0.816899", \
            "0.0920651, 0.276139, 0.345966, 0.432081, 0.539457, 0.696844, 0.959506", \
            "0.120652, 0.385099, 0.489767, 0.619821, 0.781256, 0.98015, 1.24547", \
            "0.156873, 0.529053, 0.682456, 0.876878, 1.12127, 1.4224, 1.79194" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00930512, 0.0755166, 0.121817, 0.198392, 0.326612, 0.540311, 0.896476", \
            "0.0255684, 0.0772366, 0.121848, 0.198407, 0.326623, 0.540319, 0.896482", \
            "0.038082, 0.0892542, 0.127011, 0.198661, 0.326638, 0.540328, 0.896487", \
            "0.0578193, 0.126671, 0.15523, 0.213541, 0.328907, 0.540326, 0.896485", \
            "0.0894646, 0.193542, 0.230931, 0.278936, 0.368601, 0.551498, 0.896488", \
            "0.141463, 0.299339, 0.356183, 0.425608, 0.51348, 0.65029, 0.937087", \
            "0.230048, 0.464381, 0.552533, 0.659716, 0.790623, 0.952521, 1.17164" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00430603, 0.00470953, 0.00474815, 0.00477379, 0.00479016, 0.00480085, 0.00480667", \
            "0.00428415, 0.00447528, 0.00456022, 0.0046347, 0.00469296, 0.00473245, 0.00475987", \
            "0.00446299, 0.00442752, 0.00449062, 0.00456474, 0.00463415, 0.00468924, 0.00472866", \
            "0.00494898, 0.00455843, 0.00453957, 0.00456053, 0.00460654, 0.00466043, 0.00470705", \
            "0.00610256, 0.00511845, 0.00494335, 0.00481239, 0.00473972, 0.00471922, 0.00472864", \
            "0.00864329, 0.00670817, 0.00624783, 0.00581975, 0.00545368, 0.00518238, 0.0050082", \
            "0.0140206, 0.0106663, 0.00970339, 0.00872415, 0.00777321, 0.0069223, 0.00622732" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000702298, -0.000318424, -0.000288522, -0.000269227, -0.000257011, -0.000249465, -0.000244866", \
            "-0.000799536, -0.000514414, -0.000432902, -0.000368305, -0.000321553, -0.000290206, -0.000270088", \
            "-0.000631752, -0.000571742, -0.000496702, -0.000423504, -0.000362825, -0.000318506, -0.000288472", \
            "-0.00016004, -0.000489726, -0.00047966, -0.00044085, -0.00039044, -0.00034366, -0.000307368", \
            "0.000977486, 1.24916e-05, -0.000136708, -0.000233815, -0.000279197, -0.000288304, -0.000280569", \
            "0.00350474, 0.00153399, 0.00108742, 0.000687885, 0.000363563, 0.000132166, -1.66138e-05", \
            "0.00887124, 0.00541157, 0.00443259, 0.00345985, 0.00254215, 0.00174621, 0.00111417" \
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
    cell_leakage_power : 15.6154;
    leakage_power () {
      value : 15.6154;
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
    cell_leakage_power : 20.4679;
    leakage_power () {
      value : 20.4679;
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
