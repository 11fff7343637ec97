* apvet_clkgate_1: latch-based clock gate, GCLK = CLK and EN latched while CLK is low
.SUBCKT apvet_clkgate_1 CLK EN GCLK VDD VSS
* local clock inverter
MNK clk_n CLK VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MPK clk_n CLK VDD VDD sg13_lv_pmos W=0.84u L=0.13u
* input clocked inverter, on while CLK is low
MPD in_p EN VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MPC store_n CLK in_p VDD sg13_lv_pmos W=0.84u L=0.13u
MND in_n EN VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MNC store_n clk_n in_n VSS sg13_lv_nmos W=0.42u L=0.13u
* feedback clocked inverter, on while CLK is high
MPH store_n clk_n hold_p VDD sg13_lv_pmos W=0.84u L=0.13u
MPS hold_p store VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNH store_n CLK hold_n VSS sg13_lv_nmos W=0.42u L=0.13u
MNS hold_n store VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* forward inverter
MPF store store_n VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNF store store_n VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* NAND2 of CLK and the latched enable, CLK nearest the output
MPG gate_n CLK VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MPE gate_n store VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNG gate_n CLK mid VSS sg13_lv_nmos W=0.64u L=0.13u
MNE mid store VSS VSS sg13_lv_nmos W=0.64u L=0.13u
* output inverter
MPO GCLK gate_n VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MNO GCLK gate_n VSS VSS sg13_lv_nmos W=0.66u L=0.13u
.ENDS apvet_clkgate_1
