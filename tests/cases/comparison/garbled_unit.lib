library (energy_case_garbled) {
  time_unit : "1ns";
  voltage_unit : "1 volt";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (one_arc) {
    area : 1;
    cell_leakage_power : 0.25;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.05");
          values ("0.002, 0.004", "0.006, 0.010");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.05");
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
  }
}
