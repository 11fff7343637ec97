/* made-up numbers: in each two-dimensional table an entry's last digit is its column + 1
   and the digit before it rises by one from row to row, so a wrong index shows */
library (case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05, 0.1");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.01, 0.1, 0.5");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
  }
  cell (case_latch) {
    area : 18.144;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ("0.11, 0.12, 0.13, 0.14", \
                  "0.21, 0.22, 0.23, 0.24", \
                  "0.31, 0.32, 0.33, 0.34");
        }
        cell_fall (delay_3x4) {
          values ("1.11, 1.12, 1.13, 1.14", \
                  "1.21, 1.22, 1.23, 1.24", \
                  "1.31, 1.32, 1.33, 1.34");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          values ("2.11, 2.12, 2.13, 2.14", "2.21, 2.22, 2.23, 2.24", "2.31, 2.32, 2.33, 2.34");
        }
        cell_fall (delay_3x4) {
          values ("3.11, 3.12, 3.13, 3.14", "3.21, 3.22, 3.23, 3.24", "3.31, 3.32, 3.33, 3.34");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0023;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
        }
        fall_constraint (constraint_3x3) {
          values ("0.71, 0.72, 0.73", "0.81, 0.82, 0.83", "0.91, 0.92, 0.93");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.41, -0.42, -0.43", "-0.51, -0.52, -0.53", "-0.61, -0.62, -0.63");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.71, -0.72, -0.73", "-0.81, -0.82, -0.83", "-0.91, -0.92, -0.93");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.0023;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.05, 0.08, 0.30");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
