* resistor corners, cut down for the mask tests
.LIB res_typ
.include resistors_mod.lib
.ENDL res_typ

.LIB res_typ_mismatch
  .param rsh_rppd = 260.0
.include resistors_mod_mismatch.lib
.ENDL res_typ_mismatch
