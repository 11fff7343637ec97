* apvet_tap: n-well and substrate ties for the tapless row cells
.SUBCKT apvet_tap VDD VSS
.ENDS apvet_tap
