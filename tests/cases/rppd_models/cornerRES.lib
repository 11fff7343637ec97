* resistor corners, cut down to what apvet.cml reads
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 200.0
.include resistors_mod.lib
.ENDL res_typ

.LIB res_bcs
  .param rsh_rppd  = 180.0
.include resistors_mod.lib
.ENDL res_bcs
