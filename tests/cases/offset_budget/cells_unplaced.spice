* A core device that no rule places
.subckt ota_core gate_p gate_n outp outn vocm trimp trimn cmc cmc_fb eq eqb vbp vbpc vdd vss
X4 trimp cmc vss vss sg13_hv_nmos w=4.25u l=1u pre_layout=0
X99 trimp vbpc vss vss sg13_hv_nmos w=4.25u l=1u pre_layout=0
.ends
