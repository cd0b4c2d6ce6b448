* Offset trim DAC
.subckt trim_dac d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b round_n round_nb round_p round_pb
+ half_n half_nb half_p half_pb trimp trimn vbdac vdd vss

* Bit 5
* The kit draws one width error for all copies of an m instance, so the 32 units come as
* four instances of m=8 to keep that error of the major carries within budget.
xsrc5a tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=8 ; 8 units, long L for output resistance, gm/ID about 5 and large area for matching
xsrc5b tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=8 ; 8 units
xsrc5c tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=8 ; 8 units
xsrc5d tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=8 ; 8 units
xswp5 trimp d5b tail5 vdd sg13_hv_pmos w=1u l=0.4u m=4 ; switch, width follows the bit current
xswn5 trimn d5 tail5 vdd sg13_hv_pmos w=1u l=0.4u m=4 ; switch, width follows the bit current

* Bit 4
xsrc4a tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=8 ; 8 units
xsrc4b tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=8 ; 8 units
xswp4 trimp d4b tail4 vdd sg13_hv_pmos w=1u l=0.4u m=2 ; switch
xswn4 trimn d4 tail4 vdd sg13_hv_pmos w=1u l=0.4u m=2 ; switch

* Bit 3
xsrc3 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=8 ; 8 units
xswp3 trimp d3b tail3 vdd sg13_hv_pmos w=1u l=0.4u ; small switch for low charge injection
xswn3 trimn d3 tail3 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 2
xsrc2 tail2 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=4 ; 4 units
xswp2 trimp d2b tail2 vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xswn2 trimn d2 tail2 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 1
xsrc1 tail1 vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=2 ; 2 units
xswp1 trimp d1b tail1 vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xswn1 trimn d1 tail1 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 0
xsrc0 tail0 vbdac vdd vdd sg13_hv_pmos w=2u l=27u ; 1 unit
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

* Wire capacitance
cw_tail5 tail5 vss 5f
cw_tail4 tail4 vss 4f
cw_tail3 tail3 vss 3f
cw_tail2 tail2 vss 2f
cw_tail1 tail1 vss 2f
cw_tail0 tail0 vss 2f
cw_tail_round tail_round vss 2f
cw_tail_half tail_half vss 2f
cw_dump_round dump_round vss 1f
cw_dump_half dump_half vss 1f
cw_dump dump vss 1f
.ends trim_dac
