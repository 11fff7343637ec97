* apvet_cmlrow: apvet_cmlbias and two apvet_cmllatch abutted on one VBN track
.SUBCKT apvet_cmlrow IREF D0 DB0 CLK0 CLKB0 Q0 QB0 D1 DB1 CLK1 CLKB1 Q1 QB1 VDD VSS
XBIAS IREF VBN VDD VSS apvet_cmlbias
XLATCH0 D0 DB0 CLK0 CLKB0 Q0 QB0 VBN VDD VSS apvet_cmllatch
XLATCH1 D1 DB1 CLK1 CLKB1 Q1 QB1 VBN VDD VSS apvet_cmllatch
.ENDS apvet_cmlrow
