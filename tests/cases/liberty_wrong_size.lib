library (case_typ) {
  cell (case_inv) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1, 0.2, 0.3", "0.4, 0.5");
        }
      }
    }
    pin (A) { direction : input; }
  }
}
