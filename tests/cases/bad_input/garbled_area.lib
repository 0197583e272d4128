library (garbled_area) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (inv_x1) {
    area : 1.2.3;
    cell_leakage_power : 10.0;
  }
}
