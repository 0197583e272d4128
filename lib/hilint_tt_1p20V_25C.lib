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
}
