* typical
.lib KIT/cornerMOSlv.lib mos_tt_mismatch
.lib KIT/cornerMOShv.lib mos_tt_mismatch
.lib KIT/cornerRES.lib res_typ_mismatch
.option seed=3 reltol=1e-4
.temp 27
