* Offset trim DAC
.subckt trim_dac d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b round_n round_nb round_p round_pb
+ half_n half_nb half_p half_pb trimp trimn vbdac vdd vss

* Every unit is its own device, as layout/trim_dac.py draws it, so that each carries its own
* mismatch. The units of all bits and of the rounding element share one common-centroid array
* inside a ring of dummy units, which are shorted and have no line here.

* Bit 5
* 32 units: long L for output resistance, gm/ID about 5 and large area for matching
xsrc5_1 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_2 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_3 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_4 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_5 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_6 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_7 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_8 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_9 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_10 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_11 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_12 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_13 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_14 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_15 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_16 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_17 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_18 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_19 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_20 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_21 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_22 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_23 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_24 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_25 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_26 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_27 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_28 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_29 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_30 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_31 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc5_32 tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xswp5a trimp d5b tail5 vdd sg13_hv_pmos w=1u l=0.4u ; switch, 4 in parallel: width follows the bit current
xswp5b trimp d5b tail5 vdd sg13_hv_pmos w=1u l=0.4u ; in parallel with the one above
xswp5c trimp d5b tail5 vdd sg13_hv_pmos w=1u l=0.4u ; in parallel with the one above
xswp5d trimp d5b tail5 vdd sg13_hv_pmos w=1u l=0.4u ; in parallel with the one above
xswn5a trimn d5 tail5 vdd sg13_hv_pmos w=1u l=0.4u ; switch, 4 in parallel: width follows the bit current
xswn5b trimn d5 tail5 vdd sg13_hv_pmos w=1u l=0.4u ; in parallel with the one above
xswn5c trimn d5 tail5 vdd sg13_hv_pmos w=1u l=0.4u ; in parallel with the one above
xswn5d trimn d5 tail5 vdd sg13_hv_pmos w=1u l=0.4u ; in parallel with the one above

* Bit 4
* 16 units, the same device as bit 5's
xsrc4_1 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_2 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_3 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_4 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_5 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_6 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_7 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_8 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_9 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_10 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_11 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_12 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_13 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_14 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_15 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc4_16 tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xswp4a trimp d4b tail4 vdd sg13_hv_pmos w=1u l=0.4u ; switch, 2 in parallel
xswp4b trimp d4b tail4 vdd sg13_hv_pmos w=1u l=0.4u ; in parallel with the one above
xswn4a trimn d4 tail4 vdd sg13_hv_pmos w=1u l=0.4u ; switch, 2 in parallel
xswn4b trimn d4 tail4 vdd sg13_hv_pmos w=1u l=0.4u ; in parallel with the one above

* Bit 3
* 8 units, the same device as bit 5's
xsrc3_1 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc3_2 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc3_3 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc3_4 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc3_5 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc3_6 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc3_7 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc3_8 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xswp3 trimp d3b tail3 vdd sg13_hv_pmos w=1u l=0.4u ; small switch for low charge injection
xswn3 trimn d3 tail3 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 2
* 4 units, the same device as bit 5's
xsrc2_1 tail2 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc2_2 tail2 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc2_3 tail2 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc2_4 tail2 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xswp2 trimp d2b tail2 vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xswn2 trimn d2 tail2 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 1
* 2 units, the same device as bit 5's
xsrc1_1 tail1 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xsrc1_2 tail1 vbdac vdd vdd sg13_hv_pmos w=2u l=27u
xswp1 trimp d1b tail1 vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xswn1 trimn d1 tail1 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 0
xsrc0 tail0 vbdac vdd vdd sg13_hv_pmos w=2u l=27u ; 1 unit, the same device as bit 5's
xswp0 trimp d0b tail0 vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xswn0 trimn d0 tail0 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Rounding element
* A one-unit and a half-unit source, each steered to trimn, to trimp or to the dump. The
* search puts the unit alone into trimn, a tracking window puts both (1.5 units) into trimn
* and then into trimp. The dumped current goes to vss through an always-on PMOS, which holds
* the dump switches' drains near |VTP| so that their gate oxide never sees the whole supply.
xsrc_round tail_round vbdac vdd vdd sg13_hv_pmos w=2u l=27u ; 1 unit, same device as the bits
xsw_round_n trimn round_nb tail_round vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xsw_round_p trimp round_pb tail_round vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xdump_round_n dump_round round_n tail_round vdd sg13_hv_pmos w=1u l=0.4u ; dump while neither line is high
xdump_round_p dump round_p dump_round vdd sg13_hv_pmos w=1u l=0.4u ; series with its pair
xsrc_half tail_half vbdac vdd vdd sg13_hv_pmos w=1u l=27u ; half unit, half the unit's width at its length
xsw_half_n trimn half_nb tail_half vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xsw_half_p trimp half_pb tail_half vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xdump_half_n dump_half half_n tail_half vdd sg13_hv_pmos w=1u l=0.4u ; dump while neither line is high
xdump_half_p dump half_p dump_half vdd sg13_hv_pmos w=1u l=0.4u ; series with its pair
xclamp_dump vss vss dump vdd sg13_hv_pmos w=1u l=0.4u ; diode to vss, small
.ends trim_dac
