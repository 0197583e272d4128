library (nokit_two_point) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (inv_two) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.011, 0.012", "0.021, 0.022");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.031, 0.032", \
                  "0.041, 0.042");
        }
      }
    }
  }
}
