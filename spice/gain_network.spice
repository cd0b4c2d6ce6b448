* Gain network, gains 1, 2 and 4
.subckt gain_network inp inn outp outn sum_p sum_n cal calb rf_half rf_halfb rf_quarter rf_quarterb vdd vss

* input resistors, two units in parallel
* A branch is rb + rsw and the input side 50 + rin + rsw/4, so rb = 4 (rin + 50) makes the gain
* exactly 4/k with k branches on, whatever the switches' resistance.
xrin_pa inp in_p vss rppd w=2u l=114.33u b=0          ; 14.81 kOhm, 0.77 um short of a unit, so the pair with the 50 ohm source is a quarter branch
xrin_pb inp in_p vss rppd w=2u l=114.33u b=0          ; same as its pair
xrin_na inn in_n vss rppd w=2u l=114.33u b=0          ; same as p side
xrin_nb inn in_n vss rppd w=2u l=114.33u b=0          ; same as p side

* replica of four branch switches, always on
xrep_p1n in_p vdd sum_p vss sg13_hv_nmos w=4u l=0.45u ; same size as a branch switch
xrep_p1p in_p vss sum_p vdd sg13_hv_pmos w=4u l=0.4u
xrep_p2n in_p vdd sum_p vss sg13_hv_nmos w=4u l=0.45u
xrep_p2p in_p vss sum_p vdd sg13_hv_pmos w=4u l=0.4u
xrep_p3n in_p vdd sum_p vss sg13_hv_nmos w=4u l=0.45u
xrep_p3p in_p vss sum_p vdd sg13_hv_pmos w=4u l=0.4u
xrep_p4n in_p vdd sum_p vss sg13_hv_nmos w=4u l=0.45u
xrep_p4p in_p vss sum_p vdd sg13_hv_pmos w=4u l=0.4u
xrep_n1n in_n vdd sum_n vss sg13_hv_nmos w=4u l=0.45u
xrep_n1p in_n vss sum_n vdd sg13_hv_pmos w=4u l=0.4u
xrep_n2n in_n vdd sum_n vss sg13_hv_nmos w=4u l=0.45u
xrep_n2p in_n vss sum_n vdd sg13_hv_pmos w=4u l=0.4u
xrep_n3n in_n vdd sum_n vss sg13_hv_nmos w=4u l=0.45u
xrep_n3p in_n vss sum_n vdd sg13_hv_pmos w=4u l=0.4u
xrep_n4n in_n vdd sum_n vss sg13_hv_nmos w=4u l=0.45u
xrep_n4p in_n vss sum_n vdd sg13_hv_pmos w=4u l=0.4u

* branch switches at the summing nodes
* Branch a is on at every gain, but opens with the others while cal is high, so that an input
* held during calibration reaches the open-loop outputs through no path.
xswa_pn sum_p calb br_pa vss sg13_hv_nmos w=4u l=0.45u ; 0.5 to 1.0 kOhm over vocm 0.9 to 1.5 V and the corners, 3 % of a branch
xswa_pp sum_p cal br_pa vdd sg13_hv_pmos w=4u l=0.4u   ; carries the upper end of the vocm range
xswb_pn sum_p rf_half br_pb vss sg13_hv_nmos w=4u l=0.45u
xswb_pp sum_p rf_halfb br_pb vdd sg13_hv_pmos w=4u l=0.4u
xswc_pn sum_p rf_quarter br_pc vss sg13_hv_nmos w=4u l=0.45u
xswc_pp sum_p rf_quarterb br_pc vdd sg13_hv_pmos w=4u l=0.4u
xswd_pn sum_p rf_quarter br_pd vss sg13_hv_nmos w=4u l=0.45u
xswd_pp sum_p rf_quarterb br_pd vdd sg13_hv_pmos w=4u l=0.4u
xswa_nn sum_n calb br_na vss sg13_hv_nmos w=4u l=0.45u
xswa_np sum_n cal br_na vdd sg13_hv_pmos w=4u l=0.4u
xswb_nn sum_n rf_half br_nb vss sg13_hv_nmos w=4u l=0.45u
xswb_np sum_n rf_halfb br_nb vdd sg13_hv_pmos w=4u l=0.4u
xswc_nn sum_n rf_quarter br_nc vss sg13_hv_nmos w=4u l=0.45u
xswc_np sum_n rf_quarterb br_nc vdd sg13_hv_pmos w=4u l=0.4u
xswd_nn sum_n rf_quarter br_nd vss sg13_hv_nmos w=4u l=0.45u
xswd_np sum_n rf_quarterb br_nd vdd sg13_hv_pmos w=4u l=0.4u

* feedback branches, two units in series
xrfa_p1 br_pa mid_pa vss rppd w=2u l=115.1u b=0       ; 14.91 kOhm unit, 2 um wide for matching and linearity
xrfa_p2 mid_pa outn vss rppd w=2u l=115.1u b=0
xrfb_p1 br_pb mid_pb vss rppd w=2u l=115.1u b=0
xrfb_p2 mid_pb outn vss rppd w=2u l=115.1u b=0
xrfc_p1 br_pc mid_pc vss rppd w=2u l=115.1u b=0
xrfc_p2 mid_pc outn vss rppd w=2u l=115.1u b=0
xrfd_p1 br_pd mid_pd vss rppd w=2u l=115.1u b=0
xrfd_p2 mid_pd outn vss rppd w=2u l=115.1u b=0
xrfa_n1 br_na mid_na vss rppd w=2u l=115.1u b=0
xrfa_n2 mid_na outp vss rppd w=2u l=115.1u b=0
xrfb_n1 br_nb mid_nb vss rppd w=2u l=115.1u b=0
xrfb_n2 mid_nb outp vss rppd w=2u l=115.1u b=0
xrfc_n1 br_nc mid_nc vss rppd w=2u l=115.1u b=0
xrfc_n2 mid_nc outp vss rppd w=2u l=115.1u b=0
xrfd_n1 br_nd mid_nd vss rppd w=2u l=115.1u b=0
xrfd_n2 mid_nd outp vss rppd w=2u l=115.1u b=0
.ends gain_network
