.subckt cell
X0 out in vss
C0 out vss 1.5f
.ends
