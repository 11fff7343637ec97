.SUBCKT case_mux2 A0 A1 S X VDD VSS
.ENDS case_mux2
.SUBCKT case_gate GATE CLK GCLK VDD VSS
.ENDS case_gate
