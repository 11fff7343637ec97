* a netlist cut short while it was written
.subckt apvet_latchp_1 D CLK Q VDD VSS
X0 store_n clk_n in_p VDD sg13_lv_pmos w=0.84u l=0.13u
X1 store store_n VSS VSS sg13_lv_nm
