library (datasheet_case_ss) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (hidly_hold_x9) {
    area : 1;
    cell_leakage_power : 600;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.45, 0.6, 0.675", "0.525, 0.75, 0.825", "0.57, 0.78, 0.9");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.075, 0.15, 0.21", "0.09, 0.18, 0.225", "0.105, 0.195, 0.24");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.375, 0.495, 0.555", "0.435, 0.6, 0.66", "0.465, 0.645, 0.705");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.06, 0.12, 0.165", "0.075, 0.135, 0.18", "0.09, 0.15, 0.195");
        }
      }
    }
  }
  cell (hidly_hold_x8) {
    area : 1;
    cell_leakage_power : 1200;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0, 0.0468, 0.0936");
          values ("0.75, 1.05, 1.35", "0.9, 1.2, 1.5", "0.975, 1.275, 1.575");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0, 0.0468, 0.0936");
          values ("0.075, 0.225, 0.375", "0.09, 0.24, 0.39", "0.105, 0.255, 0.405");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0, 0.0468, 0.0936");
          values ("0.6, 0.9, 1.2", "0.75, 1.05, 1.35", "0.825, 1.125, 1.425");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0, 0.0468, 0.0936");
          values ("0.06, 0.18, 0.3", "0.075, 0.195, 0.315", "0.09, 0.21, 0.33");
        }
      }
    }
  }
}
