.subckt another
X0 out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends
