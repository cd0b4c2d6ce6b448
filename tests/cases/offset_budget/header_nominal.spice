* typical
.lib KIT/cornerMOShv.lib mos_tt
.lib KIT/cornerRES.lib res_typ
.option seed=1 reltol=1e-4
