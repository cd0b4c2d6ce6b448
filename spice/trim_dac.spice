* Offset trim DAC
.subckt trim_dac d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b round roundb trimp trimn vbdac vdd vss

* Bit 5
* The kit draws one width error for all copies of an m instance, so the 32 units come as
* four instances of m=8 to keep that error of the major carries within budget.
xsrc5a tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=8 ; 8 units, long L for output resistance, gm/ID about 5 and large area for matching
xsrc5b tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=8 ; 8 units
xsrc5c tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=8 ; 8 units
xsrc5d tail5 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=8 ; 8 units
xswp5 trimp d5b tail5 vdd sg13_hv_pmos w=1u l=0.4u m=4 ; switch, width follows the bit current
xswn5 trimn d5 tail5 vdd sg13_hv_pmos w=1u l=0.4u m=4 ; switch, width follows the bit current

* Bit 4
xsrc4a tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=8 ; 8 units
xsrc4b tail4 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=8 ; 8 units
xswp4 trimp d4b tail4 vdd sg13_hv_pmos w=1u l=0.4u m=2 ; switch
xswn4 trimn d4 tail4 vdd sg13_hv_pmos w=1u l=0.4u m=2 ; switch

* Bit 3
xsrc3 tail3 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=8 ; 8 units
xswp3 trimp d3b tail3 vdd sg13_hv_pmos w=1u l=0.4u ; small switch for low charge injection
xswn3 trimn d3 tail3 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 2
xsrc2 tail2 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=4 ; 4 units
xswp2 trimp d2b tail2 vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xswn2 trimn d2 tail2 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 1
xsrc1 tail1 vbdac vdd vdd sg13_hv_pmos w=2u l=20u m=2 ; 2 units
xswp1 trimp d1b tail1 vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xswn1 trimn d1 tail1 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Bit 0
xsrc0 tail0 vbdac vdd vdd sg13_hv_pmos w=2u l=20u ; 1 unit
xswp0 trimp d0b tail0 vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xswn0 trimn d0 tail0 vdd sg13_hv_pmos w=1u l=0.4u ; small switch

* Rounding unit
* The dumped unit goes to vss through an always-on PMOS, which holds the dump switch drain
* near |VTP| so that its gate oxide never sees the whole supply at the fast corner.
xsrc_round tail_round vbdac vdd vdd sg13_hv_pmos w=2u l=20u ; 1 unit
xsw_round trimn roundb tail_round vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xsw_dump dump round tail_round vdd sg13_hv_pmos w=1u l=0.4u ; small switch
xclamp_dump vss vss dump vdd sg13_hv_pmos w=1u l=0.4u ; diode to vss, small

* Wire capacitance
cw_tail5 tail5 vss 5f
cw_tail4 tail4 vss 4f
cw_tail3 tail3 vss 3f
cw_tail2 tail2 vss 2f
cw_tail1 tail1 vss 2f
cw_tail0 tail0 vss 2f
cw_tail_round tail_round vss 2f
cw_dump dump vss 1f
.ends trim_dac
