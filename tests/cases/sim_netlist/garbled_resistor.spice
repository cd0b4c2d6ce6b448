.subckt cell
X0 out vss rppd
C0 out vss 1.5f
.ends
