* hv MOS with mismatch, cut down for the mask tests
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0
.include sg13g2_moshv_parm.lib
Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp
+ w='agauss(w, sg13g2_hv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
+ delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends

.subckt sg13_hv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0
.include sg13g2_moshv_parm.lib
Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp
+ factuo='agauss(1, sg13g2_hv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+ nf='agauss(1, 0.1, 3)'
.ends
