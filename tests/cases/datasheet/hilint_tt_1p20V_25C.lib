library (datasheet_case_tt) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (hidly_hold_x9) {
    area : 1;
    cell_leakage_power : 120;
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
          values ("0.30, 0.40, 0.45", "0.35, 0.50, 0.55", "0.38, 0.52, 0.60");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.05, 0.10, 0.14", "0.06, 0.12, 0.15", "0.07, 0.13, 0.16");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.25, 0.33, 0.37", "0.29, 0.40, 0.44", "0.31, 0.43, 0.47");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.04, 0.08, 0.11", "0.05, 0.09, 0.12", "0.06, 0.10, 0.13");
        }
      }
    }
  }
  cell (fall_slow) {
    area : 1;
    cell_leakage_power : 80;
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
          values ("0.20, 0.25, 0.28", "0.22, 0.30, 0.33", "0.24, 0.31, 0.36");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.04, 0.07, 0.09", "0.05, 0.08, 0.10", "0.06, 0.09, 0.11");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.40, 0.50, 0.55", "0.45, 0.60, 0.65", "0.48, 0.62, 0.70");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.08, 0.12, 0.14", "0.10, 0.15, 0.17", "0.11, 0.16, 0.18");
        }
      }
    }
  }
  cell (hidly_hold_x8) {
    area : 1;
    cell_leakage_power : 240;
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
          values ("0.50, 0.70, 0.90", "0.60, 0.80, 1.00", "0.65, 0.85, 1.05");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0, 0.0468, 0.0936");
          values ("0.05, 0.15, 0.25", "0.06, 0.16, 0.26", "0.07, 0.17, 0.27");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0, 0.0468, 0.0936");
          values ("0.40, 0.60, 0.80", "0.50, 0.70, 0.90", "0.55, 0.75, 0.95");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0, 0.0468, 0.0936");
          values ("0.04, 0.12, 0.20", "0.05, 0.13, 0.21", "0.06, 0.14, 0.22");
        }
      }
    }
  }
}
