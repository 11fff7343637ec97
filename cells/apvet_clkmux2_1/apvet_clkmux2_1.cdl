* apvet_clkmux2_1: 2:1 clock mux, X = S ? A1 : A0, with equal transmission gates on A0 and A1
.SUBCKT apvet_clkmux2_1 A0 A1 S X VDD VSS
* select inverter
MNS s_n S VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MPS s_n S VDD VDD sg13_lv_pmos W=0.84u L=0.13u
* A0 transmission gate, on while S is low
MN0 mux s_n A0 VSS sg13_lv_nmos W=0.42u L=0.13u
MP0 mux S A0 VDD sg13_lv_pmos W=0.84u L=0.13u
* A1 transmission gate, on while S is high
MN1 mux S A1 VSS sg13_lv_nmos W=0.42u L=0.13u
MP1 mux s_n A1 VDD sg13_lv_pmos W=0.84u L=0.13u
* output inverter pair
MNB mux_n mux VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MPB mux_n mux VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNX X mux_n VSS VSS sg13_lv_nmos W=0.66u L=0.13u
MPX X mux_n VDD VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS apvet_clkmux2_1
