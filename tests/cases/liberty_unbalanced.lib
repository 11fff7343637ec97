library (case_typ) {
  time_unit : "1ns";
  cell (case_inv) {
    area : 3.6;
    pin (A) {
      direction : input;
  }
}
