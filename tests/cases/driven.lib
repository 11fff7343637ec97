/* made-up numbers: tables rise by 0.01 to 0.04 ns across slew and by 0.02 ns across load */
library (case_driven) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.09");
    index_2 ("0.001, 0.021");
  }
  cell (apvet_clkmux2_1) {
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.100, 0.120", "0.140, 0.160"); }
        rise_transition (delay_2x2) { values ("0.030, 0.050", "0.040, 0.060"); }
        cell_fall (delay_2x2) { values ("0.080, 0.100", "0.120, 0.140"); }
        fall_transition (delay_2x2) { values ("0.020, 0.040", "0.030, 0.050"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.102, 0.122", "0.142, 0.162"); }
        rise_transition (delay_2x2) { values ("0.030, 0.050", "0.040, 0.060"); }
        cell_fall (delay_2x2) { values ("0.082, 0.102", "0.122, 0.142"); }
        fall_transition (delay_2x2) { values ("0.020, 0.040", "0.030, 0.050"); }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.300, 0.300", "0.300, 0.300"); }
        rise_transition (delay_2x2) { values ("0.030, 0.050", "0.040, 0.060"); }
        cell_fall (delay_2x2) { values ("0.300, 0.300", "0.300, 0.300"); }
        fall_transition (delay_2x2) { values ("0.020, 0.040", "0.030, 0.050"); }
      }
    }
    pin (A0) { direction : input; capacitance : 0.0035; rise_capacitance : 0.003; fall_capacitance : 0.004; }
    pin (A1) { direction : input; capacitance : 0.0035; rise_capacitance : 0.003; fall_capacitance : 0.004; }
    pin (S) { direction : input; capacitance : 0.004; }
  }
  cell (apvet_clkgate_1) {
    pin (GCLK) {
      direction : output;
      function : "CLK&IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.060, 0.080", "0.070, 0.090"); }
        rise_transition (delay_2x2) { values ("0.030, 0.050", "0.040, 0.060"); }
        cell_fall (delay_2x2) { values ("0.050, 0.070", "0.060, 0.080"); }
        fall_transition (delay_2x2) { values ("0.020, 0.040", "0.030, 0.050"); }
      }
    }
    pin (CLK) { direction : input; capacitance : 0.007; }
  }
  cell (apvet_latchp_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.120, 0.140", "0.130, 0.150"); }
        rise_transition (delay_2x2) { values ("0.030, 0.050", "0.040, 0.060"); }
        cell_fall (delay_2x2) { values ("0.110, 0.130", "0.120, 0.140"); }
        fall_transition (delay_2x2) { values ("0.020, 0.040", "0.030, 0.050"); }
      }
    }
    pin (D) { direction : input; capacitance : 0.002; }
  }
}
