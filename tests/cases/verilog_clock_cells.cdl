* ports of the clock cells in tests/cases/liberty_clock_cells.lib
.SUBCKT case_clkgate CLK EN GCLK VDD VSS
.ENDS case_clkgate
.SUBCKT case_clkmux A0 A1 S X VDD VSS
.ENDS case_clkmux
