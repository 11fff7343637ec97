* apvet_latchp_1: positive-level D latch, Q follows D while CLK is high
.SUBCKT apvet_latchp_1 D CLK Q VDD VSS
* local clock inverter
MNK clk_n CLK VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MPK clk_n CLK VDD VDD sg13_lv_pmos W=0.84u L=0.13u
* input clocked inverter, on while CLK is high
MPD in_p D VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MPC store_n clk_n in_p VDD sg13_lv_pmos W=0.84u L=0.13u
MND in_n D VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MNC store_n CLK in_n VSS sg13_lv_nmos W=0.42u L=0.13u
* feedback clocked inverter, on while CLK is low
MPH store_n CLK hold_p VDD sg13_lv_pmos W=0.84u L=0.13u
MPS hold_p store VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNH store_n clk_n hold_n VSS sg13_lv_nmos W=0.42u L=0.13u
MNS hold_n store VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* forward inverter
MPF store store_n VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNF store store_n VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* output inverter
MPO Q store_n VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MNO Q store_n VSS VSS sg13_lv_nmos W=0.66u L=0.13u
.ENDS apvet_latchp_1
