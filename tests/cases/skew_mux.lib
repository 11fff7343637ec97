/* made-up numbers: flat tables, so the middle point reads the one value */
library (case_skew) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.8");
    index_2 ("0.001, 0.1");
  }
  cell (case_inside) {
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (delay_2x2) { values ("0.12, 0.12", "0.12, 0.12"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1049, 0.1049", "0.1049, 0.1049"); }
        cell_fall (delay_2x2) { values ("0.12, 0.12", "0.12, 0.12"); }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
        cell_fall (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
      }
    }
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (S) { direction : input; }
  }
  cell (case_past) {
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (delay_2x2) { values ("0.12, 0.12", "0.12, 0.12"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1051, 0.1051", "0.1051, 0.1051"); }
        cell_fall (delay_2x2) { values ("0.12, 0.12", "0.12, 0.12"); }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
        cell_fall (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
      }
    }
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (S) { direction : input; }
  }
  cell (case_past_fall) {
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (delay_2x2) { values ("0.1261, 0.1261", "0.1261, 0.1261"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (delay_2x2) { values ("0.12, 0.12", "0.12, 0.12"); }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
        cell_fall (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
      }
    }
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (S) { direction : input; }
  }
  cell (case_no_fall) {
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (delay_2x2) { values ("0.12, 0.12", "0.12, 0.12"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
        cell_fall (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
      }
    }
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (S) { direction : input; }
  }
}
