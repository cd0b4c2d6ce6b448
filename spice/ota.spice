* Two-stage OTA
.subckt ota gate_p gate_n outp outn cmc trimp trimn eq eqb vbp vbpc vdd vss

* tail, the width of 20 units of the PMOS cascode source, in 6 fingers of 40 um
xmt tail_c vbp vdd vdd sg13_hv_pmos w=40u l=1u m=6         ; 200 uA, gm/ID 8 unit, mirrors bias
xmtc tail vbpc tail_c vdd sg13_hv_pmos w=40u l=0.5u m=6     ; cascode keeps the tail high-ohmic for CMRR and PSRR

* input pair
xm1 trimp gate_p tail tail sg13_hv_pmos w=30u l=0.5u m=12     ; gm/ID 15 at 100 uA, gm1 near 1.5 mS, 180 um2 for offset
xm2 trimn gate_n tail tail sg13_hv_pmos w=30u l=0.5u m=12

* first-stage loads, set by the CMFB
* The trim DAC feeds the first-stage outputs, so they are the ports trimp and trimn.
* The loads carry 100 uA of the pair plus 5.7 uA of the DAC, near 5.31 times the CMFB diode.
* Both currents come from PMOS units, so the ratio holds over corners and the CM error stays small.
xm3 trimp cmc vss vss sg13_hv_nmos w=4.25u l=1u m=10          ; 106 uA at 20 uA in the diode, gm/ID 7, long for matching to the diode
xm4 trimn cmc vss vss sg13_hv_nmos w=4.25u l=1u m=10

* equaliser across the first-stage outputs
xme1 trimp eq trimn vss sg13_hv_nmos w=2u l=0.45u               ; below 1 kOhm at 0.8 V with eq at vdd
xme2 trimp eqb trimn vdd sg13_hv_pmos w=2u l=0.4u               ; keeps the switch on where the node is high

* second stages
xm7 outp trimp vss vss sg13_hv_nmos w=25u l=0.5u m=2          ; gm/ID 10 at 180 uA, gm2 1.8 mS sets the second pole
xm8 outn trimn vss vss sg13_hv_nmos w=25u l=0.5u m=2
xm9 outp_c vbp vdd vdd sg13_hv_pmos w=54u l=1u m=4          ; 180 uA load, the width of 18 units in 4 fingers
xm9c outp vbpc outp_c vdd sg13_hv_pmos w=54u l=0.5u m=4
xm10 outn_c vbp vdd vdd sg13_hv_pmos w=54u l=1u m=4
xm10c outn vbpc outn_c vdd sg13_hv_pmos w=54u l=0.5u m=4

* Miller compensation with nulling resistor
xcc1 comp_p trimp cap_cmim w=60u l=60u                         ; 5.4 pF, GBW = gm1/2pi Cc near 40 MHz
xcc2 comp_n trimn cap_cmim w=60u l=60u
xrz1 outp comp_p vss rppd w=2u l=6u b=0                      ; about 800 ohm, zero past the second pole
xrz2 outn comp_n vss rppd w=2u l=6u b=0
.ends ota
