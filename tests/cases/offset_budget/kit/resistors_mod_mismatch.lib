* resistors with mismatch, cut down for the mask tests
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0
NR1 1 bn 2 dt res_rppd L=l W=w
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.ends rppd
