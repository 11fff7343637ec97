/* liberty_clock_cells.lib renamed to the library's cells, with the corner, units, leakage
   states, internal power and pin capacitances that the datasheet reads. The datasheet takes
   index [1] of every axis, and each internal power table holds its figure there. */
library (apvet_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  operating_conditions (apvet_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : apvet_typ_1p20V_25C;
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
  power_lut_template (energy_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05, 0.1");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1, 0.5");
  }
  cell (apvet_clkgate_1) {
    area : 23.5872;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 356.7;
    leakage_power () {
      when : "!CLK&!EN&!GCLK";
      value : 300;
    }
    leakage_power () {
      when : "!CLK&EN&!GCLK";
      value : 350;
    }
    leakage_power () {
      when : "CLK&EN&GCLK";
      value : 420;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      function : "CLK&IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) { values ("0.11, 0.12, 0.13, 0.14", \
"0.21, 0.22, 0.23, 0.24", \
"0.31, 0.32, 0.33, 0.34"); }
        rise_transition (delay_3x4) { values ("1.11, 1.12, 1.13, 1.14", \
"1.21, 1.22, 1.23, 1.24", \
"1.31, 1.32, 1.33, 1.34"); }
        cell_fall (delay_3x4) { values ("2.11, 2.12, 2.13, 2.14", \
"2.21, 2.22, 2.23, 2.24", \
"2.31, 2.32, 2.33, 2.34"); }
        fall_transition (delay_3x4) { values ("3.11, 3.12, 3.13, 3.14", \
"3.21, 3.22, 3.23, 3.24", \
"3.31, 3.32, 3.33, 3.34"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.012, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
        fall_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.008, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
      }
    }
    pin (EN) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) { values ("4.11, 4.12, 4.13", \
"4.21, 4.22, 4.23", \
"4.31, 4.32, 4.33"); }
        fall_constraint (constraint_3x3) { values ("5.11, 5.12, 5.13", \
"5.21, 5.22, 5.23", \
"5.31, 5.32, 5.33"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) { values ("6.11, 6.12, 6.13", \
"6.21, 6.22, 6.23", \
"6.31, 6.32, 6.33"); }
        fall_constraint (constraint_3x3) { values ("7.11, 7.12, 7.13", \
"7.21, 7.22, 7.23", \
"7.31, 7.32, 7.33"); }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_3) {
          values ("0.1, 0.002, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.003, 0.1");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_3) {
          values ("0.1, 0.0005, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.0005, 0.1");
        }
      }
      internal_power () {
        rise_power (energy_3) {
          values ("0.1, 0.05, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.05, 0.1");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (width_3) { values ("0.81, 0.82, 0.83"); }
      }
      internal_power () {
        when : "!EN";
        rise_power (energy_3) {
          values ("0.1, 0.004, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.006, 0.1");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "EN";
    }
  }
  cell (apvet_clkmux2_1) {
    area : 18.144;
    cell_leakage_power : 230;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 200;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 260;
    }
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) { values ("0.11, 0.12, 0.13, 0.14", \
"0.21, 0.22, 0.23, 0.24", \
"0.31, 0.32, 0.33, 0.34"); }
        rise_transition (delay_3x4) { values ("1.11, 1.12, 1.13, 1.14", \
"1.21, 1.22, 1.23, 1.24", \
"1.31, 1.32, 1.33, 1.34"); }
        cell_fall (delay_3x4) { values ("2.11, 2.12, 2.13, 2.14", \
"2.21, 2.22, 2.23, 2.24", \
"2.31, 2.32, 2.33, 2.34"); }
        fall_transition (delay_3x4) { values ("3.11, 3.12, 3.13, 3.14", \
"3.21, 3.22, 3.23, 3.24", \
"3.31, 3.32, 3.33, 3.34"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) { values ("4.11, 4.12, 4.13, 4.14", \
"4.21, 4.22, 4.23, 4.24", \
"4.31, 4.32, 4.33, 4.34"); }
        rise_transition (delay_3x4) { values ("5.11, 5.12, 5.13, 5.14", \
"5.21, 5.22, 5.23, 5.24", \
"5.31, 5.32, 5.33, 5.34"); }
        cell_fall (delay_3x4) { values ("6.11, 6.12, 6.13, 6.14", \
"6.21, 6.22, 6.23, 6.24", \
"6.31, 6.32, 6.33, 6.34"); }
        fall_transition (delay_3x4) { values ("7.11, 7.12, 7.13, 7.14", \
"7.21, 7.22, 7.23, 7.24", \
"7.31, 7.32, 7.33, 7.34"); }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) { values ("8.11, 8.12, 8.13, 8.14", \
"8.21, 8.22, 8.23, 8.24", \
"8.31, 8.32, 8.33, 8.34"); }
        rise_transition (delay_3x4) { values ("9.11, 9.12, 9.13, 9.14", \
"9.21, 9.22, 9.23, 9.24", \
"9.31, 9.32, 9.33, 9.34"); }
        cell_fall (delay_3x4) { values ("10.11, 10.12, 10.13, 10.14", \
"10.21, 10.22, 10.23, 10.24", \
"10.31, 10.32, 10.33, 10.34"); }
        fall_transition (delay_3x4) { values ("11.11, 11.12, 11.13, 11.14", \
"11.21, 11.22, 11.23, 11.24", \
"11.31, 11.32, 11.33, 11.34"); }
      }
      timing () {
        related_pin : "S";
        when : "A0&!A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) { values ("12.11, 12.12, 12.13, 12.14", \
"12.21, 12.22, 12.23, 12.24", \
"12.31, 12.32, 12.33, 12.34"); }
        rise_transition (delay_3x4) { values ("13.11, 13.12, 13.13, 13.14", \
"13.21, 13.22, 13.23, 13.24", \
"13.31, 13.32, 13.33, 13.34"); }
        cell_fall (delay_3x4) { values ("14.11, 14.12, 14.13, 14.14", \
"14.21, 14.22, 14.23, 14.24", \
"14.31, 14.32, 14.33, 14.34"); }
        fall_transition (delay_3x4) { values ("15.11, 15.12, 15.13, 15.14", \
"15.21, 15.22, 15.23, 15.24", \
"15.31, 15.32, 15.33, 15.34"); }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.011, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
        fall_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.009, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.012, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
        fall_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.01, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.015, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
        fall_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.013, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.017, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
        fall_power (energy_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.015, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      max_transition : 0.5;
      internal_power () {
        when : "S";
        rise_power (energy_3) {
          values ("0.1, 0.001, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.002, 0.1");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0021;
      max_transition : 0.5;
      internal_power () {
        when : "!S";
        rise_power (energy_3) {
          values ("0.1, 0.0015, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.0025, 0.1");
        }
      }
    }
    pin (S) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.0039;
      max_transition : 0.5;
      internal_power () {
        when : "A0&A1";
        rise_power (energy_3) {
          values ("0.1, 0.003, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.004, 0.1");
        }
      }
      internal_power () {
        when : "!A0&!A1";
        rise_power (energy_3) {
          values ("0.1, 0.002, 0.1");
        }
        fall_power (energy_3) {
          values ("0.1, 0.002, 0.1");
        }
      }
    }
  }
}
