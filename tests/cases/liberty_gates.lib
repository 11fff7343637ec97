library (case_gates) {
  time_unit : "1ps";
  lu_table_template (delay_3) {
    variable_1 : input_net_transition;
    index_1 ("10, 100, 500");
  }
  cell (case_mux2) {
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0 A1";
        timing_type : combinational;
        cell_rise (delay_3) { values ("100, 150, 400"); }
        cell_fall (delay_3) { values ("90, 140, 390"); }
      }
      timing () {
        related_pin : "S";
        when : "(!A0 * A1)";
        cell_rise (delay_3) { values ("110, 160, 410"); }
        cell_fall (delay_3) { values ("95, 145, 395"); }
      }
    }
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (S) { direction : input; }
  }
  cell (case_gate) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (GCLK) {
      direction : output;
      function : "CLK * IQ";
    }
    pin (CLK) { direction : input; clock : true; }
    pin (GATE) { direction : input; }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "GATE";
    }
  }
}
