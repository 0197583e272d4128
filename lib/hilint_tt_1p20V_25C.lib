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
    area : 13.3056;
    cell_leakage_power : 243.398;
    leakage_power () {
      when : "!A";
      value : 231.228;
    }
    leakage_power () {
      when : "A";
      value : 255.568;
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
      capacitance : 0.00209653;
      rise_capacitance : 0.00209639;
      fall_capacitance : 0.00209666;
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
            "0.223995, 0.423138, 0.544157, 0.740734, 1.06695, 1.6084, 2.50929", \
            "0.250882, 0.449806, 0.570818, 0.767445, 1.09372, 1.63522, 2.53613", \
            "0.27813, 0.476476, 0.597395, 0.794081, 1.12049, 1.66214, 2.56315", \
            "0.332584, 0.529056, 0.649711, 0.846435, 1.17311, 1.71508, 2.61637", \
            "0.413192, 0.614963, 0.734974, 0.931274, 1.25794, 1.80016, 2.70177", \
            "0.498967, 0.714697, 0.83508, 1.0314, 1.35754, 1.89935, 2.80095", \
            "0.562588, 0.802365, 0.923918, 1.11905, 1.44446, 1.98647, 2.88748" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0615395, 0.286072, 0.447551, 0.716748, 1.16839, 1.92115, 3.17562", \
            "0.0616885, 0.286094, 0.447559, 0.716753, 1.16839, 1.92115, 3.17562", \
            "0.0618876, 0.286154, 0.447587, 0.716764, 1.1684, 1.92116, 3.17563", \
            "0.062591, 0.2864, 0.447671, 0.716773, 1.1684, 1.92116, 3.17563", \
            "0.0739987, 0.28987, 0.448966, 0.716984, 1.16841, 1.92116, 3.17563", \
            "0.091354, 0.301503, 0.456624, 0.721133, 1.17033, 1.92146, 3.17563", \
            "0.116596, 0.324585, 0.471189, 0.729448, 1.17574, 1.92556, 3.17793" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.36971, 0.520422, 0.58319, 0.671803, 0.80599, 1.019, 1.3685", \
            "0.3982, 0.548737, 0.611545, 0.700188, 0.834392, 1.04741, 1.39692", \
            "0.429994, 0.580259, 0.643051, 0.731693, 0.865901, 1.07892, 1.42843", \
            "0.497955, 0.64795, 0.710702, 0.799343, 0.933568, 1.14661, 1.49613", \
            "0.639771, 0.789044, 0.851767, 0.940445, 1.07473, 1.28783, 1.6374", \
            "0.899517, 1.06043, 1.1248, 1.21424, 1.34876, 1.56178, 1.91118", \
            "1.29638, 1.48829, 1.56299, 1.66058, 1.80034, 2.01568, 2.36509" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0774017, 0.177881, 0.233112, 0.326504, 0.488699, 0.768796, 1.24662", \
            "0.0775258, 0.17793, 0.233147, 0.326524, 0.488708, 0.768799, 1.24662", \
            "0.0776458, 0.178057, 0.233242, 0.326565, 0.48873, 0.76881, 1.24662", \
            "0.0776492, 0.178207, 0.23335, 0.326631, 0.488756, 0.768817, 1.24663", \
            "0.077858, 0.179, 0.233949, 0.326984, 0.488927, 0.76888, 1.24664", \
            "0.0979, 0.19457, 0.244977, 0.33345, 0.492088, 0.770117, 1.24696", \
            "0.132273, 0.242666, 0.289587, 0.369177, 0.516563, 0.783787, 1.25267" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00839593, 0.00916781, 0.0094431, 0.00966782, 0.00978057, 0.00963019, 0.00894996", \
            "0.0083373, 0.00908631, 0.00936126, 0.00959173, 0.00971386, 0.00957387, 0.00890483", \
            "0.00830899, 0.00899856, 0.00926502, 0.00950277, 0.00964106, 0.00952345, 0.00887283", \
            "0.00838914, 0.00886878, 0.00911008, 0.0093542, 0.00952555, 0.00945228, 0.00884957", \
            "0.00878052, 0.00888859, 0.00906707, 0.00928457, 0.00947449, 0.00946308, 0.00894043", \
            "0.00972501, 0.00933367, 0.00940661, 0.00954763, 0.0097184, 0.00977165, 0.00938583", \
            "0.0117741, 0.0106545, 0.0105734, 0.0105763, 0.0106595, 0.0107447, 0.0105593" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118703, 0.0116079, 0.0117207, 0.0118284, 0.0119142, 0.0119748, 0.0120148", \
            "0.0117039, 0.0114367, 0.011552, 0.0116616, 0.011748, 0.0118082, 0.0118475", \
            "0.0116282, 0.011344, 0.0114587, 0.0115703, 0.0116592, 0.0117214, 0.0117621", \
            "0.011581, 0.0112545, 0.0113656, 0.0114822, 0.0115801, 0.0116509, 0.0116981", \
            "0.0117406, 0.0112606, 0.0113492, 0.0114657, 0.0115781, 0.0116674, 0.0117305", \
            "0.0129278, 0.0118371, 0.0118019, 0.0118348, 0.0119051, 0.0119808, 0.0120438", \
            "0.0153683, 0.0133798, 0.0131344, 0.012993, 0.0129392, 0.0129412, 0.0129664" \
          );
        }
      }
    }
  }
  cell (hidly_hold_x2) {
    area : 15.5232;
    cell_leakage_power : 225.078;
    leakage_power () {
      when : "!A";
      value : 222.269;
    }
    leakage_power () {
      when : "A";
      value : 227.886;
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
      capacitance : 0.00226768;
      rise_capacitance : 0.00226769;
      fall_capacitance : 0.00226767;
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
            "0.221835, 0.367081, 0.438623, 0.55009, 0.731878, 1.03205, 1.53068", \
            "0.247973, 0.393181, 0.464701, 0.576161, 0.757961, 1.05815, 1.55679", \
            "0.27451, 0.419629, 0.491092, 0.602524, 0.784332, 1.08455, 1.58322", \
            "0.328612, 0.473156, 0.544489, 0.655835, 0.837635, 1.13791, 1.63666", \
            "0.415703, 0.566977, 0.638526, 0.74964, 0.931128, 1.23123, 1.72994", \
            "0.510979, 0.678981, 0.753989, 0.867136, 1.04947, 1.34883, 1.84664", \
            "0.588456, 0.779287, 0.860597, 0.977432, 1.16042, 1.45989, 1.95802" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0567756, 0.188483, 0.274491, 0.420376, 0.669701, 1.08964, 1.79177", \
            "0.0568789, 0.188528, 0.274518, 0.420388, 0.669704, 1.08964, 1.79177", \
            "0.0570401, 0.188601, 0.274559, 0.420407, 0.669713, 1.08965, 1.79178", \
            "0.0571134, 0.188862, 0.274748, 0.420504, 0.669737, 1.08965, 1.79178", \
            "0.0725295, 0.19622, 0.279119, 0.42239, 0.670292, 1.08974, 1.79178", \
            "0.100333, 0.220601, 0.298782, 0.436499, 0.678158, 1.09313, 1.79237", \
            "0.142902, 0.262252, 0.334188, 0.462382, 0.695403, 1.10433, 1.79954" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.371748, 0.506089, 0.560066, 0.633842, 0.741104, 0.904828, 1.16673", \
            "0.400323, 0.5345, 0.588488, 0.66228, 0.769554, 0.933281, 1.19519", \
            "0.431578, 0.565672, 0.619643, 0.693429, 0.800702, 0.964434, 1.22634", \
            "0.498605, 0.632634, 0.686573, 0.760338, 0.867611, 1.03135, 1.29326", \
            "0.639613, 0.773385, 0.827265, 0.901004, 1.00828, 1.17204, 1.43398", \
            "0.907059, 1.04753, 1.10272, 1.17704, 1.28449, 1.44816, 1.70987", \
            "1.32099, 1.48271, 1.54688, 1.62956, 1.74324, 1.91037, 2.17283" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.093139, 0.175463, 0.217365, 0.28526, 0.400765, 0.599658, 0.94216", \
            "0.0931609, 0.175507, 0.217402, 0.285285, 0.400779, 0.599663, 0.942161", \
            "0.0932235, 0.175581, 0.217468, 0.28533, 0.40081, 0.599678, 0.942167", \
            "0.0932338, 0.175631, 0.217516, 0.285378, 0.400825, 0.599687, 0.94217", \
            "0.093246, 0.175959, 0.217822, 0.285598, 0.400964, 0.599747, 0.942191", \
            "0.116938, 0.191577, 0.229633, 0.293341, 0.405268, 0.601813, 0.942961", \
            "0.166056, 0.244638, 0.281015, 0.338377, 0.440211, 0.624872, 0.954766" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0110514, 0.0102237, 0.010431, 0.01066, 0.0108613, 0.011013, 0.0111159", \
            "0.0109941, 0.0101567, 0.0103553, 0.0105844, 0.0107905, 0.010947, 0.0110535", \
            "0.010966, 0.0100992, 0.0102773, 0.0104955, 0.0107076, 0.0108774, 0.0109959", \
            "0.0111192, 0.0100483, 0.0101705, 0.0103563, 0.0105684, 0.010761, 0.0109095", \
            "0.0124815, 0.0103301, 0.0103132, 0.0103934, 0.0105455, 0.0107249, 0.0108903", \
            "0.0152998, 0.0112527, 0.0110174, 0.010908, 0.0109185, 0.0110176, 0.0111556", \
            "0.0201903, 0.0134249, 0.012847, 0.0124329, 0.0121866, 0.0120972, 0.0121215" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0174441, 0.0136823, 0.0135756, 0.0135754, 0.0136108, 0.0136472, 0.0136748", \
            "0.0172794, 0.0135132, 0.0134083, 0.0134113, 0.0134486, 0.0134852, 0.0135116", \
            "0.0171897, 0.0134164, 0.0133065, 0.0133087, 0.0133485, 0.013388, 0.0134164", \
            "0.0171192, 0.0133203, 0.0131944, 0.01319, 0.0132351, 0.0132852, 0.0133236", \
            "0.0172984, 0.0133527, 0.0131741, 0.0131383, 0.0131806, 0.0132475, 0.0133081", \
            "0.0198093, 0.0144861, 0.0140129, 0.0137468, 0.0136334, 0.0136147, 0.0136375", \
            "0.0251909, 0.0172657, 0.0162188, 0.015507, 0.0150569, 0.0148089, 0.0146931" \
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
