library (apvet_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  operating_conditions (apvet_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : apvet_typ_1p20V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3");
    index_2 ("0.002, 0.02, 0.1");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3");
    index_2 ("0.002, 0.02, 0.1");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.15, 0.4");
    index_2 ("0.02, 0.25, 0.6");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.2, 0.5");
  }
  cell (apvet_latchp_1) {
    area : 18.144;
    cell_leakage_power : 250;
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 100;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 500;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
        }
        rise_transition (delay_3x3) {
          values ("0.01, 0.05, 0.09", "0.02, 0.06, 0.10", "0.03, 0.07, 0.11");
        }
        cell_fall (delay_3x3) {
          values ("0.08, 0.09, 0.10", "0.18, 0.19, 0.20", "0.28, 0.29, 0.30");
        }
        fall_transition (delay_3x3) {
          values ("0.01, 0.04, 0.07", "0.02, 0.05, 0.08", "0.03, 0.06, 0.09");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.09, 0.10, 0.11", "0.19, 0.20, 0.21", "0.29, 0.30, 0.31");
        }
        rise_transition (delay_3x3) {
          values ("0.01, 0.05, 0.09", "0.02, 0.06, 0.10", "0.03, 0.07, 0.11");
        }
        cell_fall (delay_3x3) {
          values ("0.07, 0.08, 0.09", "0.17, 0.18, 0.19", "0.27, 0.28, 0.29");
        }
        fall_transition (delay_3x3) {
          values ("0.01, 0.04, 0.07", "0.02, 0.05, 0.08", "0.03, 0.06, 0.09");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.003, 0.1", "0.1, 0.1, 0.1");
        }
        fall_power (energy_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.005, 0.1", "0.1, 0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.004, 0.1", "0.1, 0.1, 0.1");
        }
        fall_power (energy_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.006, 0.1", "0.1, 0.1, 0.1");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.5, 0.5, 0.5", "0.5, 0.09, 0.7", "0.5, 0.5, 0.5");
        }
        fall_constraint (constraint_3x3) {
          values ("0.5, 0.5, 0.5", "0.5, 0.06, 0.7", "0.5, 0.5, 0.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("0.5, 0.5, 0.5", "0.5, -0.03, 0.7", "0.5, 0.5, 0.5");
        }
        fall_constraint (constraint_3x3) {
          values ("0.5, 0.5, 0.5", "0.5, 0.01, 0.7", "0.5, 0.5, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (energy_3) {
          values ("0.1, 0.001, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.002, 0.1");
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (energy_3) {
          values ("0.1, 0.003, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.004, 0.1");
        }
      }
      internal_power () {
        rise_power (energy_3) {
          values ("0.05, 0.05, 0.05");
        }
        fall_power (energy_3) {
          values ("0.05, 0.05, 0.05");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.0025;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.15, 0.12, 0.2");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_3) {
          values ("0.1, 0.006, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.010, 0.1");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_3) {
          values ("0.1, 0.002, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.002, 0.1");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
