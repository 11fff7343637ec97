* ports in another order than the Liberty pins
.SUBCKT case_latch CLK D
+ Q VDD VSS
.ENDS case_latch
