/* Written by hilint.liberty from the tt results of hilint.characterise on tests/cases/prog4/hidly_prog4.spice; area 28.8288 um2 for 13 sites stands in for the layout. */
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
  power_lut_template (passive_energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (hidly_prog4) {
    area : 28.8288;
    cell_leakage_power : 183.288;
    leakage_power () {
      when : "!A&!S0&!S1";
      value : 158.43;
    }
    leakage_power () {
      when : "!A&!S0&S1";
      value : 155.511;
    }
    leakage_power () {
      when : "!A&S0&!S1";
      value : 157.008;
    }
    leakage_power () {
      when : "!A&S0&S1";
      value : 154.088;
    }
    leakage_power () {
      when : "A&!S0&!S1";
      value : 164.642;
    }
    leakage_power () {
      when : "A&!S0&S1";
      value : 226.461;
    }
    leakage_power () {
      when : "A&S0&!S1";
      value : 194.174;
    }
    leakage_power () {
      when : "A&S0&S1";
      value : 255.993;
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
      capacitance : 0.00236518;
      rise_capacitance : 0.00236448;
      fall_capacitance : 0.00236588;
      max_transition : 2.5074;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00195719;
      rise_capacitance : 0.00195668;
      fall_capacitance : 0.0019577;
      max_transition : 2.5074;
      internal_power () {
        when : "!A&!S1";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00131438, -0.00131445, -0.00131409, -0.00131437, -0.00131451, -0.00131465, -0.00131466" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00131544, 0.0013152, 0.00131474, 0.00131496, 0.00131477, 0.00131467, 0.00131465" \
          );
        }
      }
      internal_power () {
        when : "!A&S1";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00131435, -0.00131444, -0.00131406, -0.00131437, -0.00131451, -0.00131464, -0.00131466" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00131542, 0.00131521, 0.00131474, 0.00131496, 0.00131477, 0.00131467, 0.00131466" \
          );
        }
      }
      internal_power () {
        when : "A&!S1";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000915467, -0.000916055, -0.000916016, -0.000916184, -0.000916105, -0.000916365, -0.000916261" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000916669, 0.000916784, 0.000916517, 0.000915969, 0.000915813, 0.00091594, 0.000916047" \
          );
        }
      }
      internal_power () {
        when : "A&S1";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000915698, -0.000916085, -0.000915682, -0.000916, -0.000916067, -0.000916288, -0.000916222" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000916117, 0.000916733, 0.0009162, 0.000916092, 0.000915946, 0.000916019, 0.000916087" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00111497, -0.00111526, -0.00111496, -0.00111523, -0.0011153, -0.00111549, -0.00111545" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00111591, 0.00111598, 0.00111555, 0.0011155, 0.00111532, 0.00111532, 0.00111536" \
          );
        }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00391018;
      rise_capacitance : 0.00390917;
      fall_capacitance : 0.0039112;
      max_transition : 2.5074;
      internal_power () {
        when : "!A&!S0";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00258015, -0.00258005, -0.00257986, -0.00257977, -0.00258002, -0.00258024, -0.00258029" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00258205, 0.00258046, 0.00258075, 0.00258098, 0.00258063, 0.00258043, 0.00258033" \
          );
        }
      }
      internal_power () {
        when : "!A&S0";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00258012, -0.00258003, -0.00257982, -0.00257977, -0.00258003, -0.00258024, -0.00258029" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00258202, 0.00258046, 0.00258074, 0.00258098, 0.00258062, 0.00258043, 0.00258032" \
          );
        }
      }
      internal_power () {
        when : "A&!S0";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00177679, -0.00179207, -0.00179208, -0.00179275, -0.00179291, -0.00179324, -0.00179324" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00179465, 0.00179557, 0.00179512, 0.00179352, 0.00179312, 0.00179291, 0.001793" \
          );
        }
      }
      internal_power () {
        when : "A&S0";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00178868, -0.00179217, -0.00179202, -0.0017927, -0.0017929, -0.00179321, -0.00179322" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00179536, 0.00179426, 0.00179353, 0.00179345, 0.00179301, 0.00179294, 0.00179301" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00218143, -0.00218608, -0.00218595, -0.00218625, -0.00218646, -0.00218673, -0.00218676" \
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00218852, 0.00218769, 0.00218754, 0.00218723, 0.00218685, 0.00218668, 0.00218666" \
          );
        }
      }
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
            "0.160479, 0.279946, 0.334169, 0.413609, 0.537375, 0.737507, 1.06847", \
            "0.188122, 0.307482, 0.361695, 0.441153, 0.564943, 0.765098, 1.09608", \
            "0.216291, 0.335435, 0.389639, 0.469114, 0.592934, 0.793122, 1.12413", \
            "0.268718, 0.389848, 0.444213, 0.523804, 0.647699, 0.84793, 1.17897", \
            "0.335134, 0.473805, 0.531437, 0.613106, 0.737835, 0.938224, 1.26924", \
            "0.402569, 0.567765, 0.632522, 0.720507, 0.849949, 1.05302, 1.38449", \
            "0.449027, 0.648718, 0.725171, 0.823844, 0.961319, 1.16826, 1.50145" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0466693, 0.142392, 0.199355, 0.294396, 0.458172, 0.739008, 1.21501", \
            "0.0468275, 0.142533, 0.199458, 0.294449, 0.458193, 0.739015, 1.21501", \
            "0.0470542, 0.142776, 0.199647, 0.294556, 0.458237, 0.739024, 1.21502", \
            "0.0520686, 0.144564, 0.200851, 0.295273, 0.458582, 0.739152, 1.21504", \
            "0.0665273, 0.159778, 0.212689, 0.303008, 0.46249, 0.740512, 1.21533", \
            "0.08708, 0.18855, 0.239293, 0.325213, 0.478742, 0.749854, 1.21926", \
            "0.115663, 0.232933, 0.282821, 0.363035, 0.50649, 0.767257, 1.22925" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.261096, 0.358732, 0.39853, 0.458409, 0.554569, 0.712912, 0.976115", \
            "0.293916, 0.391561, 0.431364, 0.491244, 0.587403, 0.745745, 1.00895", \
            "0.327729, 0.425369, 0.465168, 0.525042, 0.621199, 0.779544, 1.04275", \
            "0.39764, 0.495242, 0.535016, 0.594881, 0.691046, 0.849413, 1.11264", \
            "0.539139, 0.637386, 0.677156, 0.737005, 0.833166, 0.991547, 1.2548", \
            "0.768306, 0.887251, 0.929409, 0.99048, 1.08696, 1.24506, 1.50807", \
            "1.11316, 1.26397, 1.31254, 1.37754, 1.47571, 1.63414, 1.89705" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0488855, 0.106097, 0.145562, 0.215816, 0.339261, 0.550422, 0.905779", \
            "0.0489982, 0.106196, 0.14562, 0.215839, 0.339267, 0.550427, 0.905783", \
            "0.0492052, 0.106356, 0.145702, 0.215874, 0.339285, 0.550433, 0.905786", \
            "0.0491397, 0.106371, 0.14576, 0.215906, 0.339292, 0.550436, 0.905785", \
            "0.051697, 0.107224, 0.146185, 0.216109, 0.33937, 0.550451, 0.905789", \
            "0.068824, 0.123815, 0.157374, 0.222739, 0.342474, 0.551474, 0.905914", \
            "0.093011, 0.157891, 0.184488, 0.240986, 0.353437, 0.557353, 0.908842" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00537975, 0.00540921, 0.00549366, 0.00556968, 0.00562767, 0.00566833, 0.00569448", \
            "0.00531344, 0.00531416, 0.00539273, 0.0054714, 0.00553647, 0.00558432, 0.00561647", \
            "0.00533704, 0.00527779, 0.00534592, 0.00542447, 0.00549806, 0.00555551, 0.00559607", \
            "0.00561821, 0.00537042, 0.00540483, 0.00546466, 0.00553525, 0.0055999, 0.00565005", \
            "0.00637707, 0.00580312, 0.00577692, 0.00578971, 0.00583162, 0.00588787, 0.00594043", \
            "0.00796676, 0.00693406, 0.00681619, 0.0067481, 0.00672917, 0.00674702, 0.00678397", \
            "0.0111468, 0.00946884, 0.00922052, 0.00902727, 0.00889866, 0.00883491, 0.00882027" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180946, 0.0179736, 0.0180502, 0.0181331, 0.0182051, 0.0182589, 0.0182956", \
            "0.0179147, 0.017791, 0.0178679, 0.0179521, 0.0180252, 0.0180792, 0.0181155", \
            "0.0178153, 0.017687, 0.0177605, 0.0178437, 0.0179183, 0.0179744, 0.0180126", \
            "0.017754, 0.0176059, 0.0176694, 0.0177485, 0.0178266, 0.01789, 0.0179354", \
            "0.0180248, 0.017732, 0.0177652, 0.0178264, 0.0179017, 0.0179737, 0.0180315", \
            "0.0192031, 0.0185108, 0.0184737, 0.0184794, 0.0185194, 0.0185773, 0.0186359", \
            "0.021871, 0.0206035, 0.0204599, 0.0203713, 0.0203372, 0.0203469, 0.0203823" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!S1&!S0";
        sdf_cond : "S1 == 1'b0 && S0 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.118492, 0.20664, 0.252741, 0.325501, 0.44525, 0.643863, 0.974388", \
            "0.146161, 0.234139, 0.280233, 0.353013, 0.472794, 0.671436, 1.00198", \
            "0.174005, 0.261835, 0.307919, 0.380716, 0.500528, 0.699208, 1.02978", \
            "0.215663, 0.309443, 0.355894, 0.428773, 0.548585, 0.747276, 1.07787", \
            "0.261505, 0.366665, 0.415334, 0.489947, 0.610804, 0.809317, 1.13976", \
            "0.300011, 0.42237, 0.474136, 0.55046, 0.671952, 0.871842, 1.20343", \
            "0.306287, 0.453489, 0.511502, 0.592333, 0.715989, 0.915946, 1.2473" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319809, 0.118086, 0.177023, 0.277004, 0.447616, 0.734533, 1.21389", \
            "0.0321658, 0.118185, 0.177069, 0.277021, 0.447623, 0.734537, 1.2139", \
            "0.0328905, 0.118437, 0.177207, 0.277075, 0.447636, 0.734539, 1.2139", \
            "0.0405122, 0.122225, 0.179328, 0.277934, 0.447866, 0.734575, 1.2139", \
            "0.0525113, 0.133052, 0.18854, 0.28476, 0.451754, 0.736099, 1.21398", \
            "0.070148, 0.150684, 0.202389, 0.294523, 0.45879, 0.74152, 1.21795", \
            "0.095936, 0.181778, 0.229227, 0.314579, 0.471222, 0.748402, 1.22337" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147765, 0.228533, 0.267207, 0.32644, 0.422336, 0.580606, 0.843776", \
            "0.179076, 0.259765, 0.298449, 0.357693, 0.453596, 0.611871, 0.875042", \
            "0.213108, 0.293662, 0.33235, 0.391612, 0.487537, 0.64583, 0.909016", \
            "0.282512, 0.363362, 0.40209, 0.461395, 0.557363, 0.715698, 0.978915", \
            "0.395509, 0.48653, 0.526554, 0.586398, 0.682327, 0.840519, 1.10365", \
            "0.566507, 0.674401, 0.717999, 0.78037, 0.877473, 1.03587, 1.29853", \
            "0.835485, 0.966848, 1.01712, 1.08487, 1.18509, 1.34427, 1.60706" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033747, 0.0986298, 0.141083, 0.213418, 0.338245, 0.550137, 0.905737", \
            "0.0338939, 0.0987209, 0.141137, 0.21344, 0.338251, 0.550142, 0.905742", \
            "0.0340085, 0.0988887, 0.141211, 0.213469, 0.338263, 0.550146, 0.905748", \
            "0.0360528, 0.0994382, 0.141559, 0.213633, 0.338319, 0.550161, 0.905748", \
            "0.0478942, 0.108005, 0.147533, 0.216958, 0.339625, 0.550432, 0.905771", \
            "0.065138, 0.126694, 0.163369, 0.228689, 0.346944, 0.553873, 0.907005", \
            "0.090462, 0.15783, 0.191904, 0.251684, 0.362569, 0.563139, 0.912122" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S1&!S0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00618525, 0.00649293, 0.00658398, 0.006654, 0.00670287, 0.00673393, 0.00675288", \
            "0.00612038, 0.00637928, 0.00646865, 0.00654624, 0.00660567, 0.00664512, 0.00667127", \
            "0.0061563, 0.00633307, 0.00641692, 0.00649991, 0.00657086, 0.00662111, 0.00665687", \
            "0.00636365, 0.0063783, 0.00644667, 0.00652498, 0.00660205, 0.0066655, 0.00671085", \
            "0.00694546, 0.00671499, 0.0067512, 0.00680911, 0.00687922, 0.00694747, 0.00700483", \
            "0.00829556, 0.00768106, 0.00766543, 0.00768338, 0.00772757, 0.00778622, 0.00784477", \
            "0.0111934, 0.00997823, 0.00987968, 0.00982731, 0.00981786, 0.00984171, 0.00988467" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00856664, 0.00889023, 0.00898644, 0.0090567, 0.00910353, 0.00913283, 0.00915068", \
            "0.00828667, 0.00858841, 0.00868815, 0.00876411, 0.00881497, 0.00884605, 0.00886434", \
            "0.00820179, 0.00845936, 0.00855892, 0.00864272, 0.0087038, 0.00874338, 0.00876746", \
            "0.00828944, 0.00841718, 0.00851023, 0.00860145, 0.00867808, 0.00873376, 0.00877049", \
            "0.00883505, 0.00869526, 0.00876164, 0.0088427, 0.008924, 0.00899253, 0.00904319", \
            "0.0101852, 0.00963569, 0.00965122, 0.00969843, 0.00976435, 0.00983315, 0.00989271", \
            "0.0130973, 0.0119269, 0.0118586, 0.01184, 0.0118611, 0.0119068, 0.0119605" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!S1&S0";
        sdf_cond : "S1 == 1'b0 && S0 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133211, 0.232403, 0.280976, 0.355466, 0.476004, 0.674864, 1.00549", \
            "0.160862, 0.259915, 0.308481, 0.382989, 0.503556, 0.702442, 1.03309", \
            "0.188932, 0.287764, 0.336323, 0.410851, 0.531449, 0.730369, 1.06105", \
            "0.235203, 0.338907, 0.387776, 0.462437, 0.583081, 0.782026, 1.11273", \
            "0.288456, 0.406885, 0.458703, 0.5356, 0.657101, 0.855987, 1.18659", \
            "0.337303, 0.476997, 0.533544, 0.613783, 0.737501, 0.938053, 1.26949", \
            "0.357988, 0.52675, 0.591818, 0.678944, 0.806786, 1.00829, 1.33995" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373036, 0.125796, 0.183523, 0.281427, 0.449801, 0.735191, 1.214", \
            "0.0375028, 0.125926, 0.183593, 0.281456, 0.449808, 0.735195, 1.214", \
            "0.0378538, 0.126182, 0.183745, 0.281532, 0.449838, 0.735198, 1.21401", \
            "0.0449688, 0.129113, 0.185461, 0.282364, 0.450144, 0.735269, 1.21401", \
            "0.0579681, 0.142705, 0.196746, 0.290081, 0.454218, 0.736531, 1.21413", \
            "0.076647, 0.164842, 0.215459, 0.304453, 0.464434, 0.743201, 1.21781", \
            "0.1033, 0.201403, 0.248875, 0.330982, 0.48172, 0.752932, 1.22415" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.186249, 0.271799, 0.310827, 0.370275, 0.466265, 0.624567, 0.887753", \
            "0.218157, 0.303685, 0.342717, 0.40217, 0.498162, 0.656465, 0.91965", \
            "0.251951, 0.337437, 0.376459, 0.435915, 0.531914, 0.69023, 0.953424", \
            "0.322293, 0.407597, 0.446614, 0.506083, 0.602117, 0.760467, 1.02369", \
            "0.450057, 0.542507, 0.581983, 0.641575, 0.737582, 0.895893, 1.15911", \
            "0.642287, 0.753674, 0.796489, 0.858206, 0.955021, 1.11335, 1.37609", \
            "0.938769, 1.07687, 1.12603, 1.19233, 1.29146, 1.45021, 1.71303" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0388751, 0.100737, 0.1424, 0.214135, 0.338548, 0.550221, 0.905749", \
            "0.0390303, 0.100818, 0.142452, 0.214155, 0.338552, 0.550226, 0.905754", \
            "0.0392124, 0.100944, 0.142531, 0.214201, 0.338572, 0.550234, 0.905757", \
            "0.0392783, 0.10114, 0.142626, 0.214227, 0.338576, 0.550231, 0.905759", \
            "0.048704, 0.105969, 0.145551, 0.215633, 0.33907, 0.550341, 0.905769", \
            "0.065702, 0.124331, 0.160098, 0.225752, 0.344822, 0.552737, 0.906488", \
            "0.09001, 0.155749, 0.187086, 0.245997, 0.357911, 0.560233, 0.910578" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S1&S0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00591035, 0.00612825, 0.00622062, 0.00629532, 0.00634887, 0.00638473, 0.00640608", \
            "0.00584449, 0.00602168, 0.00611045, 0.00619068, 0.00625287, 0.00629712, 0.00632567", \
            "0.00588017, 0.00597847, 0.00605968, 0.00614315, 0.00621566, 0.00627071, 0.00630767", \
            "0.00612868, 0.00604134, 0.00609939, 0.0061723, 0.00624925, 0.0063139, 0.00636285", \
            "0.00677678, 0.00641247, 0.00642576, 0.00646999, 0.00653242, 0.00659827, 0.00665563", \
            "0.00821619, 0.00743386, 0.00738139, 0.00737018, 0.00739397, 0.00744062, 0.00749317", \
            "0.0112149, 0.00981408, 0.00965912, 0.00955599, 0.00950586, 0.00950091, 0.00952587" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117111, 0.0118731, 0.0119721, 0.0120548, 0.0121155, 0.0121562, 0.0121821", \
            "0.0114716, 0.0116238, 0.0117241, 0.0118098, 0.0118726, 0.0119139, 0.0119396", \
            "0.011371, 0.0115031, 0.0115994, 0.0116873, 0.0117556, 0.0118022, 0.0118316", \
            "0.0113746, 0.0114319, 0.011519, 0.0116098, 0.0116897, 0.0117499, 0.0117907", \
            "0.0118478, 0.0116543, 0.0117089, 0.0117838, 0.0118643, 0.0119354, 0.0119895", \
            "0.0131241, 0.0125289, 0.012525, 0.0125575, 0.0126152, 0.0126815, 0.0127418", \
            "0.0159309, 0.0147447, 0.0146484, 0.0146043, 0.0146062, 0.0146402, 0.0146886" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "S1&!S0";
        sdf_cond : "S1 == 1'b1 && S0 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14738, 0.257164, 0.308545, 0.385371, 0.507288, 0.706624, 1.03738", \
            "0.175022, 0.284688, 0.336061, 0.412905, 0.534849, 0.734208, 1.06499", \
            "0.203183, 0.312606, 0.363972, 0.440831, 0.562808, 0.762201, 1.09301", \
            "0.253017, 0.365816, 0.417413, 0.494411, 0.616452, 0.815882, 1.14672", \
            "0.31325, 0.442732, 0.49759, 0.576906, 0.699756, 0.899243, 1.23002", \
            "0.371891, 0.525636, 0.586553, 0.67079, 0.797284, 0.998922, 1.3303", \
            "0.406167, 0.59206, 0.663275, 0.756459, 0.889116, 1.09308, 1.42534" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0422348, 0.13414, 0.191255, 0.287467, 0.453434, 0.73667, 1.21432", \
            "0.0424096, 0.134271, 0.191342, 0.287509, 0.453449, 0.736675, 1.21433", \
            "0.0426609, 0.134556, 0.191506, 0.287601, 0.453485, 0.736682, 1.21433", \
            "0.0488484, 0.136758, 0.192927, 0.288381, 0.45382, 0.736783, 1.21435", \
            "0.0626017, 0.151701, 0.20493, 0.296357, 0.457911, 0.738042, 1.21454", \
            "0.082277, 0.177534, 0.227947, 0.314978, 0.471367, 0.746116, 1.21825", \
            "0.109885, 0.218409, 0.26688, 0.34753, 0.493946, 0.759552, 1.22623" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.224467, 0.315875, 0.355281, 0.414945, 0.511023, 0.669349, 0.932546", \
            "0.256889, 0.348298, 0.387707, 0.447373, 0.543452, 0.701777, 0.964972", \
            "0.290639, 0.382048, 0.421451, 0.481113, 0.577193, 0.735524, 0.998724", \
            "0.360756, 0.45206, 0.49144, 0.551103, 0.647202, 0.805562, 1.06879", \
            "0.497863, 0.592436, 0.631915, 0.691594, 0.787686, 0.946049, 1.2093", \
            "0.709597, 0.824869, 0.867255, 0.928579, 1.02521, 1.18339, 1.44628", \
            "1.03148, 1.17628, 1.22498, 1.29045, 1.38897, 1.54751, 1.81038" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0440553, 0.103261, 0.143921, 0.21495, 0.338894, 0.550318, 0.905763", \
            "0.0441701, 0.103356, 0.143971, 0.214971, 0.338903, 0.55032, 0.905766", \
            "0.0443999, 0.103488, 0.144056, 0.215001, 0.338915, 0.550327, 0.905773", \
            "0.044404, 0.103561, 0.144127, 0.215043, 0.338926, 0.550332, 0.90577", \
            "0.05019, 0.105595, 0.145181, 0.21554, 0.339099, 0.550366, 0.905777", \
            "0.067193, 0.123666, 0.158343, 0.223947, 0.343406, 0.551984, 0.906121", \
            "0.091285, 0.156273, 0.185059, 0.242813, 0.355162, 0.558479, 0.909554" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S1&!S0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00563169, 0.00575397, 0.0058437, 0.00592032, 0.00597687, 0.00601513, 0.00604008", \
            "0.00556569, 0.00565364, 0.00573845, 0.00581904, 0.00588447, 0.00592992, 0.00595967", \
            "0.00559597, 0.00561391, 0.00568924, 0.00577103, 0.00584486, 0.00590111, 0.00594047", \
            "0.00586308, 0.00569394, 0.00573963, 0.00580666, 0.00588085, 0.0059455, 0.00599565", \
            "0.00657507, 0.00609699, 0.00608916, 0.00611779, 0.00617002, 0.00623227, 0.00628723", \
            "0.00809459, 0.00717466, 0.00708763, 0.00704702, 0.00704957, 0.00708182, 0.00712717", \
            "0.0111881, 0.00963528, 0.00943016, 0.00927939, 0.00918906, 0.00915411, 0.00915867" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014947, 0.0149592, 0.01505, 0.0151358, 0.0152046, 0.0152532, 0.0152855", \
            "0.0147413, 0.0147486, 0.0148399, 0.0149277, 0.0149978, 0.0150468, 0.0150786", \
            "0.0146399, 0.0146367, 0.0147239, 0.0148117, 0.0148846, 0.0149368, 0.0149711", \
            "0.0145968, 0.0145571, 0.0146338, 0.0147201, 0.0148002, 0.0148626, 0.0149062", \
            "0.0149738, 0.0147293, 0.0147726, 0.0148407, 0.0149188, 0.0149908, 0.0150472", \
            "0.0161958, 0.01555, 0.0155284, 0.0155469, 0.0155956, 0.0156579, 0.0157177", \
            "0.0189244, 0.0176996, 0.017578, 0.0175102, 0.0174933, 0.0175149, 0.0175569" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "S1&S0";
        sdf_cond : "S1 == 1'b1 && S0 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160479, 0.279946, 0.334169, 0.413609, 0.537375, 0.737507, 1.06847", \
            "0.188122, 0.307482, 0.361695, 0.441153, 0.564943, 0.765098, 1.09608", \
            "0.216291, 0.335435, 0.389639, 0.469114, 0.592934, 0.793122, 1.12413", \
            "0.268718, 0.389848, 0.444213, 0.523804, 0.647699, 0.84793, 1.17897", \
            "0.335134, 0.473805, 0.531437, 0.613106, 0.737835, 0.938224, 1.26924", \
            "0.402569, 0.567765, 0.632522, 0.720507, 0.849949, 1.05302, 1.38449", \
            "0.449027, 0.648718, 0.725171, 0.823844, 0.961319, 1.16826, 1.50145" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0466693, 0.142392, 0.199355, 0.294396, 0.458172, 0.739008, 1.21501", \
            "0.0468275, 0.142533, 0.199458, 0.294449, 0.458193, 0.739015, 1.21501", \
            "0.0470542, 0.142776, 0.199647, 0.294556, 0.458237, 0.739024, 1.21502", \
            "0.0520686, 0.144564, 0.200851, 0.295273, 0.458582, 0.739152, 1.21504", \
            "0.0665273, 0.159778, 0.212689, 0.303008, 0.46249, 0.740512, 1.21533", \
            "0.08708, 0.18855, 0.239293, 0.325213, 0.478742, 0.749854, 1.21926", \
            "0.115663, 0.232933, 0.282821, 0.363035, 0.50649, 0.767257, 1.22925" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.261096, 0.358732, 0.39853, 0.458409, 0.554569, 0.712912, 0.976115", \
            "0.293916, 0.391561, 0.431364, 0.491244, 0.587403, 0.745745, 1.00895", \
            "0.327729, 0.425369, 0.465168, 0.525042, 0.621199, 0.779544, 1.04275", \
            "0.39764, 0.495242, 0.535016, 0.594881, 0.691046, 0.849413, 1.11264", \
            "0.539139, 0.637386, 0.677156, 0.737005, 0.833166, 0.991547, 1.2548", \
            "0.768306, 0.887251, 0.929409, 0.99048, 1.08696, 1.24506, 1.50807", \
            "1.11316, 1.26397, 1.31254, 1.37754, 1.47571, 1.63414, 1.89705" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0488855, 0.106097, 0.145562, 0.215816, 0.339261, 0.550422, 0.905779", \
            "0.0489982, 0.106196, 0.14562, 0.215839, 0.339267, 0.550427, 0.905783", \
            "0.0492052, 0.106356, 0.145702, 0.215874, 0.339285, 0.550433, 0.905786", \
            "0.0491397, 0.106371, 0.14576, 0.215906, 0.339292, 0.550436, 0.905785", \
            "0.051697, 0.107224, 0.146185, 0.216109, 0.33937, 0.550451, 0.905789", \
            "0.068824, 0.123815, 0.157374, 0.222739, 0.342474, 0.551474, 0.905914", \
            "0.093011, 0.157891, 0.184488, 0.240986, 0.353437, 0.557353, 0.908842" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S1&S0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00537975, 0.00540921, 0.00549366, 0.00556968, 0.00562767, 0.00566833, 0.00569448", \
            "0.00531344, 0.00531416, 0.00539273, 0.0054714, 0.00553647, 0.00558432, 0.00561647", \
            "0.00533704, 0.00527779, 0.00534592, 0.00542447, 0.00549806, 0.00555551, 0.00559607", \
            "0.00561821, 0.00537042, 0.00540483, 0.00546466, 0.00553525, 0.0055999, 0.00565005", \
            "0.00637707, 0.00580312, 0.00577692, 0.00578971, 0.00583162, 0.00588787, 0.00594043", \
            "0.00796676, 0.00693406, 0.00681619, 0.0067481, 0.00672917, 0.00674702, 0.00678397", \
            "0.0111468, 0.00946884, 0.00922052, 0.00902727, 0.00889866, 0.00883491, 0.00882027" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180946, 0.0179736, 0.0180502, 0.0181331, 0.0182051, 0.0182589, 0.0182956", \
            "0.0179147, 0.017791, 0.0178679, 0.0179521, 0.0180252, 0.0180792, 0.0181155", \
            "0.0178153, 0.017687, 0.0177605, 0.0178437, 0.0179183, 0.0179744, 0.0180126", \
            "0.017754, 0.0176059, 0.0176694, 0.0177485, 0.0178266, 0.01789, 0.0179354", \
            "0.0180248, 0.017732, 0.0177652, 0.0178264, 0.0179017, 0.0179737, 0.0180315", \
            "0.0192031, 0.0185108, 0.0184737, 0.0184794, 0.0185194, 0.0185773, 0.0186359", \
            "0.021871, 0.0206035, 0.0204599, 0.0203713, 0.0203372, 0.0203469, 0.0203823" \
          );
        }
      }
    }
  }
}
