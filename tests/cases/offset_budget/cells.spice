* The cells of a budget test
.subckt ota_core gate_p gate_n outp outn vocm trimp trimn cmc cmc_fb eq eqb vbp vbpc vdd vss
X3 trimp gate_p xota_tail xota_tail sg13_hv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.5u pre_layout=0
X4 trimp cmc vss vss sg13_hv_nmos ad=0.8075p pd=4.63u w=4.25u l=1u pre_layout=0
X6 xota_tail xota_tail xota_tail xota_tail sg13_hv_pmos w=30u l=0.5u pre_layout=0
X13 cmc_fb cmc_fb vss vss sg13_hv_nmos w=4u l=1u pre_layout=0
X7 xcmfb_dummy xcmfb_dummy vss vss sg13_hv_nmos w=4u l=1u pre_layout=0
X9 cmc_fb xcmfb_vcm xcmfb_tail xcmfb_tail sg13_hv_pmos w=10u l=1u pre_layout=0
X10 xota_tail_c vbp vdd vdd sg13_hv_pmos w=40u l=1u pre_layout=0
X0 xcmfb_tail_c vbp vdd vdd sg13_hv_pmos w=12u l=1u pre_layout=0
X1 vss trimp outp vss sg13_hv_nmos w=25u l=0.5u pre_layout=0
X2 vdd vbp xota_outn_c vdd sg13_hv_pmos w=54u l=1u pre_layout=0
X44 trimn eqb trimp vdd sg13_hv_pmos w=2u l=0.4u pre_layout=0
X21 xota_comp_p outp vss rppd l=6u w=2u b=0
X56 xcmfb_vcm outp vss rppd l=93.2u w=1u b=3 ps=0.4u
X45 xota_comp_n trimn cap_cmim l=60u w=60u
Cw0 cmc cmc_fb 5.055e-17
.ends
.subckt trim_dac d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b round_n round_nb round_p round_pb
+ half_n half_nb half_p half_pb trimp trimn vbdac vdd vss
X0 tail1 vbdac vdd vdd sg13_hv_pmos w=2u l=27u pre_layout=0
X1 vdd vdd vdd vdd sg13_hv_pmos w=2u l=27u pre_layout=0
X2 vdd vbdac tail5 vdd sg13_hv_pmos w=2u l=27u pre_layout=0
X3 trimp d5b tail5 vdd sg13_hv_pmos w=1u l=0.4u pre_layout=0
.ends
.subckt bias iref vbp vbpc vbdac vdd vss
xr_shift_n iref vbn vss rppd w=0.5u l=66u b=0 ; narrow to save area
xmn_ref nref vbn vss vss sg13_hv_nmos w=4u l=1u ; replica
.ends bias
.subckt sg13g2_buf_2 X A VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends
