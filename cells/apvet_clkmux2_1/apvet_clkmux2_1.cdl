* apvet_clkmux2_1: 2:1 clock mux, X = S ? A1 : A0, from two clocked inverters on mux_n
.SUBCKT apvet_clkmux2_1 A0 A1 S X VDD VSS
* select inverter
MNS s_n S VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MPS s_n S VDD VDD sg13_lv_pmos W=0.84u L=0.13u
* A0 clocked inverter, on while S is low
MPA0 p0 A0 VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MPS0 mux_n S p0 VDD sg13_lv_pmos W=0.84u L=0.13u
MNS0 mux_n s_n n0 VSS sg13_lv_nmos W=0.42u L=0.13u
MNA0 n0 A0 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* A1 clocked inverter, on while S is high
MPS1 mux_n s_n p1 VDD sg13_lv_pmos W=0.84u L=0.13u
MPA1 p1 A1 VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNS1 mux_n S n1 VSS sg13_lv_nmos W=0.42u L=0.13u
MNA1 n1 A1 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* output inverter
MNX X mux_n VSS VSS sg13_lv_nmos W=0.66u L=0.13u
MPX X mux_n VDD VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS apvet_clkmux2_1
