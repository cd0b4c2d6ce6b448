.subckt cell
X0 vss vss vss vss sg13_hv_nmos w=1u l=0.45u
C0 out vss 1.5f
.ends
