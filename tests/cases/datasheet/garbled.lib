library (datasheet_case_garbled) {
  time_unit : "1ns";
  cell (hidly_hold_x9) {
    area : 1;
    pin (A) {
      direction : input;
